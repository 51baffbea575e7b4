precharge against write drive testbench
* ============================================================================
* write_overlap_tb.sp  Precharge against write drive at both edges of a write
* ============================================================================
.include $ROOT/cells/st2_half.sp
.include $ROOT/cells/st2_cell.sp
.include $ROOT/cells/precharge.sp
.include $ROOT/cells/sram_array.sp
.include $ROOT/cells/row_decoder.sp
.include $ROOT/cells/sense_timer.sp
.include $ROOT/cells/pch_driver.sp
.include $ROOT/cells/wde_driver.sp
.include $ROOT/cells/write_driver.sp
.include $ROOT/cells/sense_amp.sp
* The 1 Tohm shunt keeps the floating stack nodes of the cells solvable at
* -40 C, as in the sense timer bench. It adds at most 1 pA.
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supply and controller outputs
* ----------------------------------------------------------------------------
* The array and the write drivers have their own supply sources, so that the
* precharge current and the write drivers' sink current can be read apart.
VDD    VDD       0   {vdd}
VDDARR VDD       VDD_ARRAY 0
VSSWD  VSS_WRITE 0   0

* write ones into row 10 from 2 ns, over the ones it holds, and zeros from
* 27 ns, 25 ns a cycle. Every controller output switches at the same instant,
* as the cosimulated one does, and the data register changes with the write
* enable.
VPCH  PCH_SOURCE   0 PWL(0n {vdd} 2n {vdd} 2.1n 0 14.5n 0 14.6n {vdd} 27n {vdd} 27.1n 0 39.5n 0 39.6n {vdd})
VWRT  WRITE_SOURCE 0 PWL(0n 0 2n 0 2.1n {vdd} 14.5n {vdd} 14.6n 0 27n 0 27.1n {vdd} 39.5n {vdd} 39.6n 0)
VD    D_SOURCE     0 PWL(0n 0 2n 0 2.1n {vdd} 27n {vdd} 27.1n 0)
VSNE  SNE_SOURCE   0 0
VA0   A0_SOURCE    0 0
VA1   A1_SOURCE    0 {vdd}
VA2   A2_SOURCE    0 0
VA3   A3_SOURCE    0 {vdd}

* bridge output resistance of the cosimulated controller
RPCH  PCH_SOURCE   PCH_R   100
RWLE  WRITE_SOURCE WLE_R   100
RWWLE WRITE_SOURCE WWLE_R  100
RWDE  WRITE_SOURCE WDE_R   100
RSNE  SNE_SOURCE   SNE_R   100
RA0   A0_SOURCE    A0_R    100
RA1   A1_SOURCE    A1_R    100
RA2   A2_SOURCE    A2_R    100
RA3   A3_SOURCE    A3_R    100
RD0   D_SOURCE     D0_R    100
RD1   D_SOURCE     D1_R    100
RD2   D_SOURCE     D2_R    100
RD3   D_SOURCE     D3_R    100
RD4   D_SOURCE     D4_R    100
RD5   D_SOURCE     D5_R    100
RD6   D_SOURCE     D6_R    100
RD7   D_SOURCE     D7_R    100
RD8   D_SOURCE     D8_R    100
RD9   D_SOURCE     D9_R    100
RD10  D_SOURCE     D10_R    100
RD11  D_SOURCE     D11_R    100
RD12  D_SOURCE     D12_R    100
RD13  D_SOURCE     D13_R    100
RD14  D_SOURCE     D14_R    100
RD15  D_SOURCE     D15_R    100

XBUFPCH  PCH    PCH_R  VDD 0 sg13g2_buf_2
XBUFWLE  WLE    WLE_R  VDD 0 sg13g2_buf_2
XBUFWWLE WWLE   WWLE_R VDD 0 sg13g2_buf_2
XBUFWDE  WDE_IN WDE_R  VDD 0 sg13g2_buf_2
XBUFSNE  SNE    SNE_R  VDD 0 sg13g2_buf_2
XBUFA0   A0     A0_R   VDD 0 sg13g2_buf_2
XBUFA1   A1     A1_R   VDD 0 sg13g2_buf_2
XBUFA2   A2     A2_R   VDD 0 sg13g2_buf_2
XBUFA3   A3     A3_R   VDD 0 sg13g2_buf_2
XBUFD0   D0     D0_R VDD 0 sg13g2_buf_2
XBUFD1   D1     D1_R VDD 0 sg13g2_buf_2
XBUFD2   D2     D2_R VDD 0 sg13g2_buf_2
XBUFD3   D3     D3_R VDD 0 sg13g2_buf_2
XBUFD4   D4     D4_R VDD 0 sg13g2_buf_2
XBUFD5   D5     D5_R VDD 0 sg13g2_buf_2
XBUFD6   D6     D6_R VDD 0 sg13g2_buf_2
XBUFD7   D7     D7_R VDD 0 sg13g2_buf_2
XBUFD8   D8     D8_R VDD 0 sg13g2_buf_2
XBUFD9   D9     D9_R VDD 0 sg13g2_buf_2
XBUFD10  D10    D10_R VDD 0 sg13g2_buf_2
XBUFD11  D11    D11_R VDD 0 sg13g2_buf_2
XBUFD12  D12    D12_R VDD 0 sg13g2_buf_2
XBUFD13  D13    D13_R VDD 0 sg13g2_buf_2
XBUFD14  D14    D14_R VDD 0 sg13g2_buf_2
XBUFD15  D15    D15_R VDD 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Array, decoder, timing and columns, as in rawhide_core
* ----------------------------------------------------------------------------
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BR0 BR1 BR2 BR3 BR4 BR5 BR6 BR7 BR8 BR9 BR10 BR11 BR12 BR13 BR14 BR15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWWL PCH_N VDD_ARRAY 0 sram_array
XDEC A0 A1 A2 A3 WLE WWLE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD 0 row_decoder
XTIMER WLE SNE RWWL SAE RWL_LOW VDD 0 sense_timer
XPCH   PCH RWL_LOW PCH_N VDD 0 pch_driver
XWDE   WDE_IN RWL_LOW WDE WDE_N VDD 0 wde_driver
CW_SAE   SAE   0 5.6f
CW_WDE   WDE   0 5.6f
CW_WDE_N WDE_N 0 5.6f

XWD0   D0   WDE WDE_N BL0   BR0   VDD VSS_WRITE write_driver
XWD1   D1   WDE WDE_N BL1   BR1   VDD VSS_WRITE write_driver
XWD2   D2   WDE WDE_N BL2   BR2   VDD VSS_WRITE write_driver
XWD3   D3   WDE WDE_N BL3   BR3   VDD VSS_WRITE write_driver
XWD4   D4   WDE WDE_N BL4   BR4   VDD VSS_WRITE write_driver
XWD5   D5   WDE WDE_N BL5   BR5   VDD VSS_WRITE write_driver
XWD6   D6   WDE WDE_N BL6   BR6   VDD VSS_WRITE write_driver
XWD7   D7   WDE WDE_N BL7   BR7   VDD VSS_WRITE write_driver
XWD8   D8   WDE WDE_N BL8   BR8   VDD VSS_WRITE write_driver
XWD9   D9   WDE WDE_N BL9   BR9   VDD VSS_WRITE write_driver
XWD10  D10  WDE WDE_N BL10  BR10  VDD VSS_WRITE write_driver
XWD11  D11  WDE WDE_N BL11  BR11  VDD VSS_WRITE write_driver
XWD12  D12  WDE WDE_N BL12  BR12  VDD VSS_WRITE write_driver
XWD13  D13  WDE WDE_N BL13  BR13  VDD VSS_WRITE write_driver
XWD14  D14  WDE WDE_N BL14  BR14  VDD VSS_WRITE write_driver
XWD15  D15  WDE WDE_N BL15  BR15  VDD VSS_WRITE write_driver

XSA0   BL0   BR0   SAE OUTP0   OUTN0   VDD 0 sense_amp
XSA1   BL1   BR1   SAE OUTP1   OUTN1   VDD 0 sense_amp
XSA2   BL2   BR2   SAE OUTP2   OUTN2   VDD 0 sense_amp
XSA3   BL3   BR3   SAE OUTP3   OUTN3   VDD 0 sense_amp
XSA4   BL4   BR4   SAE OUTP4   OUTN4   VDD 0 sense_amp
XSA5   BL5   BR5   SAE OUTP5   OUTN5   VDD 0 sense_amp
XSA6   BL6   BR6   SAE OUTP6   OUTN6   VDD 0 sense_amp
XSA7   BL7   BR7   SAE OUTP7   OUTN7   VDD 0 sense_amp
XSA8   BL8   BR8   SAE OUTP8   OUTN8   VDD 0 sense_amp
XSA9   BL9   BR9   SAE OUTP9   OUTN9   VDD 0 sense_amp
XSA10  BL10  BR10  SAE OUTP10  OUTN10  VDD 0 sense_amp
XSA11  BL11  BR11  SAE OUTP11  OUTN11  VDD 0 sense_amp
XSA12  BL12  BR12  SAE OUTP12  OUTN12  VDD 0 sense_amp
XSA13  BL13  BR13  SAE OUTP13  OUTN13  VDD 0 sense_amp
XSA14  BL14  BR14  SAE OUTP14  OUTN14  VDD 0 sense_amp
XSA15  BL15  BR15  SAE OUTP15  OUTN15  VDD 0 sense_amp

* process and temperature, to pick the thresholds below
BPROCESS PROCESS_PROBE     0 V={sg13g2_lv_nmos_toxo}
BTEMP    TEMPERATURE_PROBE 0 V=temper

* row 10 holds 1 everywhere, so the first write flips no cell and draws no
* cell current, and the second write flips them all
.ic v(xarray.xr10c0.q)={vdd} v(xarray.xr10c0.qb)=0
.ic v(xarray.xr10c1.q)={vdd} v(xarray.xr10c1.qb)=0
.ic v(xarray.xr10c2.q)={vdd} v(xarray.xr10c2.qb)=0
.ic v(xarray.xr10c3.q)={vdd} v(xarray.xr10c3.qb)=0
.ic v(xarray.xr10c4.q)={vdd} v(xarray.xr10c4.qb)=0
.ic v(xarray.xr10c5.q)={vdd} v(xarray.xr10c5.qb)=0
.ic v(xarray.xr10c6.q)={vdd} v(xarray.xr10c6.qb)=0
.ic v(xarray.xr10c7.q)={vdd} v(xarray.xr10c7.qb)=0
.ic v(xarray.xr10c8.q)={vdd} v(xarray.xr10c8.qb)=0
.ic v(xarray.xr10c9.q)={vdd} v(xarray.xr10c9.qb)=0
.ic v(xarray.xr10c10.q)={vdd} v(xarray.xr10c10.qb)=0
.ic v(xarray.xr10c11.q)={vdd} v(xarray.xr10c11.qb)=0
.ic v(xarray.xr10c12.q)={vdd} v(xarray.xr10c12.qb)=0
.ic v(xarray.xr10c13.q)={vdd} v(xarray.xr10c13.qb)=0
.ic v(xarray.xr10c14.q)={vdd} v(xarray.xr10c14.qb)=0
.ic v(xarray.xr10c15.q)={vdd} v(xarray.xr10c15.qb)=0
* checkerboard elsewhere, so that no cell starts metastable
.ic v(xarray.xr0c0.q)=0 v(xarray.xr0c0.qb)={vdd}
.ic v(xarray.xr0c1.q)={vdd} v(xarray.xr0c1.qb)=0
.ic v(xarray.xr0c2.q)=0 v(xarray.xr0c2.qb)={vdd}
.ic v(xarray.xr0c3.q)={vdd} v(xarray.xr0c3.qb)=0
.ic v(xarray.xr0c4.q)=0 v(xarray.xr0c4.qb)={vdd}
.ic v(xarray.xr0c5.q)={vdd} v(xarray.xr0c5.qb)=0
.ic v(xarray.xr0c6.q)=0 v(xarray.xr0c6.qb)={vdd}
.ic v(xarray.xr0c7.q)={vdd} v(xarray.xr0c7.qb)=0
.ic v(xarray.xr0c8.q)=0 v(xarray.xr0c8.qb)={vdd}
.ic v(xarray.xr0c9.q)={vdd} v(xarray.xr0c9.qb)=0
.ic v(xarray.xr0c10.q)=0 v(xarray.xr0c10.qb)={vdd}
.ic v(xarray.xr0c11.q)={vdd} v(xarray.xr0c11.qb)=0
.ic v(xarray.xr0c12.q)=0 v(xarray.xr0c12.qb)={vdd}
.ic v(xarray.xr0c13.q)={vdd} v(xarray.xr0c13.qb)=0
.ic v(xarray.xr0c14.q)=0 v(xarray.xr0c14.qb)={vdd}
.ic v(xarray.xr0c15.q)={vdd} v(xarray.xr0c15.qb)=0
.ic v(xarray.xr1c0.q)={vdd} v(xarray.xr1c0.qb)=0
.ic v(xarray.xr1c1.q)=0 v(xarray.xr1c1.qb)={vdd}
.ic v(xarray.xr1c2.q)={vdd} v(xarray.xr1c2.qb)=0
.ic v(xarray.xr1c3.q)=0 v(xarray.xr1c3.qb)={vdd}
.ic v(xarray.xr1c4.q)={vdd} v(xarray.xr1c4.qb)=0
.ic v(xarray.xr1c5.q)=0 v(xarray.xr1c5.qb)={vdd}
.ic v(xarray.xr1c6.q)={vdd} v(xarray.xr1c6.qb)=0
.ic v(xarray.xr1c7.q)=0 v(xarray.xr1c7.qb)={vdd}
.ic v(xarray.xr1c8.q)={vdd} v(xarray.xr1c8.qb)=0
.ic v(xarray.xr1c9.q)=0 v(xarray.xr1c9.qb)={vdd}
.ic v(xarray.xr1c10.q)={vdd} v(xarray.xr1c10.qb)=0
.ic v(xarray.xr1c11.q)=0 v(xarray.xr1c11.qb)={vdd}
.ic v(xarray.xr1c12.q)={vdd} v(xarray.xr1c12.qb)=0
.ic v(xarray.xr1c13.q)=0 v(xarray.xr1c13.qb)={vdd}
.ic v(xarray.xr1c14.q)={vdd} v(xarray.xr1c14.qb)=0
.ic v(xarray.xr1c15.q)=0 v(xarray.xr1c15.qb)={vdd}
.ic v(xarray.xr2c0.q)=0 v(xarray.xr2c0.qb)={vdd}
.ic v(xarray.xr2c1.q)={vdd} v(xarray.xr2c1.qb)=0
.ic v(xarray.xr2c2.q)=0 v(xarray.xr2c2.qb)={vdd}
.ic v(xarray.xr2c3.q)={vdd} v(xarray.xr2c3.qb)=0
.ic v(xarray.xr2c4.q)=0 v(xarray.xr2c4.qb)={vdd}
.ic v(xarray.xr2c5.q)={vdd} v(xarray.xr2c5.qb)=0
.ic v(xarray.xr2c6.q)=0 v(xarray.xr2c6.qb)={vdd}
.ic v(xarray.xr2c7.q)={vdd} v(xarray.xr2c7.qb)=0
.ic v(xarray.xr2c8.q)=0 v(xarray.xr2c8.qb)={vdd}
.ic v(xarray.xr2c9.q)={vdd} v(xarray.xr2c9.qb)=0
.ic v(xarray.xr2c10.q)=0 v(xarray.xr2c10.qb)={vdd}
.ic v(xarray.xr2c11.q)={vdd} v(xarray.xr2c11.qb)=0
.ic v(xarray.xr2c12.q)=0 v(xarray.xr2c12.qb)={vdd}
.ic v(xarray.xr2c13.q)={vdd} v(xarray.xr2c13.qb)=0
.ic v(xarray.xr2c14.q)=0 v(xarray.xr2c14.qb)={vdd}
.ic v(xarray.xr2c15.q)={vdd} v(xarray.xr2c15.qb)=0
.ic v(xarray.xr3c0.q)={vdd} v(xarray.xr3c0.qb)=0
.ic v(xarray.xr3c1.q)=0 v(xarray.xr3c1.qb)={vdd}
.ic v(xarray.xr3c2.q)={vdd} v(xarray.xr3c2.qb)=0
.ic v(xarray.xr3c3.q)=0 v(xarray.xr3c3.qb)={vdd}
.ic v(xarray.xr3c4.q)={vdd} v(xarray.xr3c4.qb)=0
.ic v(xarray.xr3c5.q)=0 v(xarray.xr3c5.qb)={vdd}
.ic v(xarray.xr3c6.q)={vdd} v(xarray.xr3c6.qb)=0
.ic v(xarray.xr3c7.q)=0 v(xarray.xr3c7.qb)={vdd}
.ic v(xarray.xr3c8.q)={vdd} v(xarray.xr3c8.qb)=0
.ic v(xarray.xr3c9.q)=0 v(xarray.xr3c9.qb)={vdd}
.ic v(xarray.xr3c10.q)={vdd} v(xarray.xr3c10.qb)=0
.ic v(xarray.xr3c11.q)=0 v(xarray.xr3c11.qb)={vdd}
.ic v(xarray.xr3c12.q)={vdd} v(xarray.xr3c12.qb)=0
.ic v(xarray.xr3c13.q)=0 v(xarray.xr3c13.qb)={vdd}
.ic v(xarray.xr3c14.q)={vdd} v(xarray.xr3c14.qb)=0
.ic v(xarray.xr3c15.q)=0 v(xarray.xr3c15.qb)={vdd}
.ic v(xarray.xr4c0.q)=0 v(xarray.xr4c0.qb)={vdd}
.ic v(xarray.xr4c1.q)={vdd} v(xarray.xr4c1.qb)=0
.ic v(xarray.xr4c2.q)=0 v(xarray.xr4c2.qb)={vdd}
.ic v(xarray.xr4c3.q)={vdd} v(xarray.xr4c3.qb)=0
.ic v(xarray.xr4c4.q)=0 v(xarray.xr4c4.qb)={vdd}
.ic v(xarray.xr4c5.q)={vdd} v(xarray.xr4c5.qb)=0
.ic v(xarray.xr4c6.q)=0 v(xarray.xr4c6.qb)={vdd}
.ic v(xarray.xr4c7.q)={vdd} v(xarray.xr4c7.qb)=0
.ic v(xarray.xr4c8.q)=0 v(xarray.xr4c8.qb)={vdd}
.ic v(xarray.xr4c9.q)={vdd} v(xarray.xr4c9.qb)=0
.ic v(xarray.xr4c10.q)=0 v(xarray.xr4c10.qb)={vdd}
.ic v(xarray.xr4c11.q)={vdd} v(xarray.xr4c11.qb)=0
.ic v(xarray.xr4c12.q)=0 v(xarray.xr4c12.qb)={vdd}
.ic v(xarray.xr4c13.q)={vdd} v(xarray.xr4c13.qb)=0
.ic v(xarray.xr4c14.q)=0 v(xarray.xr4c14.qb)={vdd}
.ic v(xarray.xr4c15.q)={vdd} v(xarray.xr4c15.qb)=0
.ic v(xarray.xr5c0.q)={vdd} v(xarray.xr5c0.qb)=0
.ic v(xarray.xr5c1.q)=0 v(xarray.xr5c1.qb)={vdd}
.ic v(xarray.xr5c2.q)={vdd} v(xarray.xr5c2.qb)=0
.ic v(xarray.xr5c3.q)=0 v(xarray.xr5c3.qb)={vdd}
.ic v(xarray.xr5c4.q)={vdd} v(xarray.xr5c4.qb)=0
.ic v(xarray.xr5c5.q)=0 v(xarray.xr5c5.qb)={vdd}
.ic v(xarray.xr5c6.q)={vdd} v(xarray.xr5c6.qb)=0
.ic v(xarray.xr5c7.q)=0 v(xarray.xr5c7.qb)={vdd}
.ic v(xarray.xr5c8.q)={vdd} v(xarray.xr5c8.qb)=0
.ic v(xarray.xr5c9.q)=0 v(xarray.xr5c9.qb)={vdd}
.ic v(xarray.xr5c10.q)={vdd} v(xarray.xr5c10.qb)=0
.ic v(xarray.xr5c11.q)=0 v(xarray.xr5c11.qb)={vdd}
.ic v(xarray.xr5c12.q)={vdd} v(xarray.xr5c12.qb)=0
.ic v(xarray.xr5c13.q)=0 v(xarray.xr5c13.qb)={vdd}
.ic v(xarray.xr5c14.q)={vdd} v(xarray.xr5c14.qb)=0
.ic v(xarray.xr5c15.q)=0 v(xarray.xr5c15.qb)={vdd}
.ic v(xarray.xr6c0.q)=0 v(xarray.xr6c0.qb)={vdd}
.ic v(xarray.xr6c1.q)={vdd} v(xarray.xr6c1.qb)=0
.ic v(xarray.xr6c2.q)=0 v(xarray.xr6c2.qb)={vdd}
.ic v(xarray.xr6c3.q)={vdd} v(xarray.xr6c3.qb)=0
.ic v(xarray.xr6c4.q)=0 v(xarray.xr6c4.qb)={vdd}
.ic v(xarray.xr6c5.q)={vdd} v(xarray.xr6c5.qb)=0
.ic v(xarray.xr6c6.q)=0 v(xarray.xr6c6.qb)={vdd}
.ic v(xarray.xr6c7.q)={vdd} v(xarray.xr6c7.qb)=0
.ic v(xarray.xr6c8.q)=0 v(xarray.xr6c8.qb)={vdd}
.ic v(xarray.xr6c9.q)={vdd} v(xarray.xr6c9.qb)=0
.ic v(xarray.xr6c10.q)=0 v(xarray.xr6c10.qb)={vdd}
.ic v(xarray.xr6c11.q)={vdd} v(xarray.xr6c11.qb)=0
.ic v(xarray.xr6c12.q)=0 v(xarray.xr6c12.qb)={vdd}
.ic v(xarray.xr6c13.q)={vdd} v(xarray.xr6c13.qb)=0
.ic v(xarray.xr6c14.q)=0 v(xarray.xr6c14.qb)={vdd}
.ic v(xarray.xr6c15.q)={vdd} v(xarray.xr6c15.qb)=0
.ic v(xarray.xr7c0.q)={vdd} v(xarray.xr7c0.qb)=0
.ic v(xarray.xr7c1.q)=0 v(xarray.xr7c1.qb)={vdd}
.ic v(xarray.xr7c2.q)={vdd} v(xarray.xr7c2.qb)=0
.ic v(xarray.xr7c3.q)=0 v(xarray.xr7c3.qb)={vdd}
.ic v(xarray.xr7c4.q)={vdd} v(xarray.xr7c4.qb)=0
.ic v(xarray.xr7c5.q)=0 v(xarray.xr7c5.qb)={vdd}
.ic v(xarray.xr7c6.q)={vdd} v(xarray.xr7c6.qb)=0
.ic v(xarray.xr7c7.q)=0 v(xarray.xr7c7.qb)={vdd}
.ic v(xarray.xr7c8.q)={vdd} v(xarray.xr7c8.qb)=0
.ic v(xarray.xr7c9.q)=0 v(xarray.xr7c9.qb)={vdd}
.ic v(xarray.xr7c10.q)={vdd} v(xarray.xr7c10.qb)=0
.ic v(xarray.xr7c11.q)=0 v(xarray.xr7c11.qb)={vdd}
.ic v(xarray.xr7c12.q)={vdd} v(xarray.xr7c12.qb)=0
.ic v(xarray.xr7c13.q)=0 v(xarray.xr7c13.qb)={vdd}
.ic v(xarray.xr7c14.q)={vdd} v(xarray.xr7c14.qb)=0
.ic v(xarray.xr7c15.q)=0 v(xarray.xr7c15.qb)={vdd}
.ic v(xarray.xr8c0.q)=0 v(xarray.xr8c0.qb)={vdd}
.ic v(xarray.xr8c1.q)={vdd} v(xarray.xr8c1.qb)=0
.ic v(xarray.xr8c2.q)=0 v(xarray.xr8c2.qb)={vdd}
.ic v(xarray.xr8c3.q)={vdd} v(xarray.xr8c3.qb)=0
.ic v(xarray.xr8c4.q)=0 v(xarray.xr8c4.qb)={vdd}
.ic v(xarray.xr8c5.q)={vdd} v(xarray.xr8c5.qb)=0
.ic v(xarray.xr8c6.q)=0 v(xarray.xr8c6.qb)={vdd}
.ic v(xarray.xr8c7.q)={vdd} v(xarray.xr8c7.qb)=0
.ic v(xarray.xr8c8.q)=0 v(xarray.xr8c8.qb)={vdd}
.ic v(xarray.xr8c9.q)={vdd} v(xarray.xr8c9.qb)=0
.ic v(xarray.xr8c10.q)=0 v(xarray.xr8c10.qb)={vdd}
.ic v(xarray.xr8c11.q)={vdd} v(xarray.xr8c11.qb)=0
.ic v(xarray.xr8c12.q)=0 v(xarray.xr8c12.qb)={vdd}
.ic v(xarray.xr8c13.q)={vdd} v(xarray.xr8c13.qb)=0
.ic v(xarray.xr8c14.q)=0 v(xarray.xr8c14.qb)={vdd}
.ic v(xarray.xr8c15.q)={vdd} v(xarray.xr8c15.qb)=0
.ic v(xarray.xr9c0.q)={vdd} v(xarray.xr9c0.qb)=0
.ic v(xarray.xr9c1.q)=0 v(xarray.xr9c1.qb)={vdd}
.ic v(xarray.xr9c2.q)={vdd} v(xarray.xr9c2.qb)=0
.ic v(xarray.xr9c3.q)=0 v(xarray.xr9c3.qb)={vdd}
.ic v(xarray.xr9c4.q)={vdd} v(xarray.xr9c4.qb)=0
.ic v(xarray.xr9c5.q)=0 v(xarray.xr9c5.qb)={vdd}
.ic v(xarray.xr9c6.q)={vdd} v(xarray.xr9c6.qb)=0
.ic v(xarray.xr9c7.q)=0 v(xarray.xr9c7.qb)={vdd}
.ic v(xarray.xr9c8.q)={vdd} v(xarray.xr9c8.qb)=0
.ic v(xarray.xr9c9.q)=0 v(xarray.xr9c9.qb)={vdd}
.ic v(xarray.xr9c10.q)={vdd} v(xarray.xr9c10.qb)=0
.ic v(xarray.xr9c11.q)=0 v(xarray.xr9c11.qb)={vdd}
.ic v(xarray.xr9c12.q)={vdd} v(xarray.xr9c12.qb)=0
.ic v(xarray.xr9c13.q)=0 v(xarray.xr9c13.qb)={vdd}
.ic v(xarray.xr9c14.q)={vdd} v(xarray.xr9c14.qb)=0
.ic v(xarray.xr9c15.q)=0 v(xarray.xr9c15.qb)={vdd}
.ic v(xarray.xr11c0.q)={vdd} v(xarray.xr11c0.qb)=0
.ic v(xarray.xr11c1.q)=0 v(xarray.xr11c1.qb)={vdd}
.ic v(xarray.xr11c2.q)={vdd} v(xarray.xr11c2.qb)=0
.ic v(xarray.xr11c3.q)=0 v(xarray.xr11c3.qb)={vdd}
.ic v(xarray.xr11c4.q)={vdd} v(xarray.xr11c4.qb)=0
.ic v(xarray.xr11c5.q)=0 v(xarray.xr11c5.qb)={vdd}
.ic v(xarray.xr11c6.q)={vdd} v(xarray.xr11c6.qb)=0
.ic v(xarray.xr11c7.q)=0 v(xarray.xr11c7.qb)={vdd}
.ic v(xarray.xr11c8.q)={vdd} v(xarray.xr11c8.qb)=0
.ic v(xarray.xr11c9.q)=0 v(xarray.xr11c9.qb)={vdd}
.ic v(xarray.xr11c10.q)={vdd} v(xarray.xr11c10.qb)=0
.ic v(xarray.xr11c11.q)=0 v(xarray.xr11c11.qb)={vdd}
.ic v(xarray.xr11c12.q)={vdd} v(xarray.xr11c12.qb)=0
.ic v(xarray.xr11c13.q)=0 v(xarray.xr11c13.qb)={vdd}
.ic v(xarray.xr11c14.q)={vdd} v(xarray.xr11c14.qb)=0
.ic v(xarray.xr11c15.q)=0 v(xarray.xr11c15.qb)={vdd}
.ic v(xarray.xr12c0.q)=0 v(xarray.xr12c0.qb)={vdd}
.ic v(xarray.xr12c1.q)={vdd} v(xarray.xr12c1.qb)=0
.ic v(xarray.xr12c2.q)=0 v(xarray.xr12c2.qb)={vdd}
.ic v(xarray.xr12c3.q)={vdd} v(xarray.xr12c3.qb)=0
.ic v(xarray.xr12c4.q)=0 v(xarray.xr12c4.qb)={vdd}
.ic v(xarray.xr12c5.q)={vdd} v(xarray.xr12c5.qb)=0
.ic v(xarray.xr12c6.q)=0 v(xarray.xr12c6.qb)={vdd}
.ic v(xarray.xr12c7.q)={vdd} v(xarray.xr12c7.qb)=0
.ic v(xarray.xr12c8.q)=0 v(xarray.xr12c8.qb)={vdd}
.ic v(xarray.xr12c9.q)={vdd} v(xarray.xr12c9.qb)=0
.ic v(xarray.xr12c10.q)=0 v(xarray.xr12c10.qb)={vdd}
.ic v(xarray.xr12c11.q)={vdd} v(xarray.xr12c11.qb)=0
.ic v(xarray.xr12c12.q)=0 v(xarray.xr12c12.qb)={vdd}
.ic v(xarray.xr12c13.q)={vdd} v(xarray.xr12c13.qb)=0
.ic v(xarray.xr12c14.q)=0 v(xarray.xr12c14.qb)={vdd}
.ic v(xarray.xr12c15.q)={vdd} v(xarray.xr12c15.qb)=0
.ic v(xarray.xr13c0.q)={vdd} v(xarray.xr13c0.qb)=0
.ic v(xarray.xr13c1.q)=0 v(xarray.xr13c1.qb)={vdd}
.ic v(xarray.xr13c2.q)={vdd} v(xarray.xr13c2.qb)=0
.ic v(xarray.xr13c3.q)=0 v(xarray.xr13c3.qb)={vdd}
.ic v(xarray.xr13c4.q)={vdd} v(xarray.xr13c4.qb)=0
.ic v(xarray.xr13c5.q)=0 v(xarray.xr13c5.qb)={vdd}
.ic v(xarray.xr13c6.q)={vdd} v(xarray.xr13c6.qb)=0
.ic v(xarray.xr13c7.q)=0 v(xarray.xr13c7.qb)={vdd}
.ic v(xarray.xr13c8.q)={vdd} v(xarray.xr13c8.qb)=0
.ic v(xarray.xr13c9.q)=0 v(xarray.xr13c9.qb)={vdd}
.ic v(xarray.xr13c10.q)={vdd} v(xarray.xr13c10.qb)=0
.ic v(xarray.xr13c11.q)=0 v(xarray.xr13c11.qb)={vdd}
.ic v(xarray.xr13c12.q)={vdd} v(xarray.xr13c12.qb)=0
.ic v(xarray.xr13c13.q)=0 v(xarray.xr13c13.qb)={vdd}
.ic v(xarray.xr13c14.q)={vdd} v(xarray.xr13c14.qb)=0
.ic v(xarray.xr13c15.q)=0 v(xarray.xr13c15.qb)={vdd}
.ic v(xarray.xr14c0.q)=0 v(xarray.xr14c0.qb)={vdd}
.ic v(xarray.xr14c1.q)={vdd} v(xarray.xr14c1.qb)=0
.ic v(xarray.xr14c2.q)=0 v(xarray.xr14c2.qb)={vdd}
.ic v(xarray.xr14c3.q)={vdd} v(xarray.xr14c3.qb)=0
.ic v(xarray.xr14c4.q)=0 v(xarray.xr14c4.qb)={vdd}
.ic v(xarray.xr14c5.q)={vdd} v(xarray.xr14c5.qb)=0
.ic v(xarray.xr14c6.q)=0 v(xarray.xr14c6.qb)={vdd}
.ic v(xarray.xr14c7.q)={vdd} v(xarray.xr14c7.qb)=0
.ic v(xarray.xr14c8.q)=0 v(xarray.xr14c8.qb)={vdd}
.ic v(xarray.xr14c9.q)={vdd} v(xarray.xr14c9.qb)=0
.ic v(xarray.xr14c10.q)=0 v(xarray.xr14c10.qb)={vdd}
.ic v(xarray.xr14c11.q)={vdd} v(xarray.xr14c11.qb)=0
.ic v(xarray.xr14c12.q)=0 v(xarray.xr14c12.qb)={vdd}
.ic v(xarray.xr14c13.q)={vdd} v(xarray.xr14c13.qb)=0
.ic v(xarray.xr14c14.q)=0 v(xarray.xr14c14.qb)={vdd}
.ic v(xarray.xr14c15.q)={vdd} v(xarray.xr14c15.qb)=0
.ic v(xarray.xr15c0.q)={vdd} v(xarray.xr15c0.qb)=0
.ic v(xarray.xr15c1.q)=0 v(xarray.xr15c1.qb)={vdd}
.ic v(xarray.xr15c2.q)={vdd} v(xarray.xr15c2.qb)=0
.ic v(xarray.xr15c3.q)=0 v(xarray.xr15c3.qb)={vdd}
.ic v(xarray.xr15c4.q)={vdd} v(xarray.xr15c4.qb)=0
.ic v(xarray.xr15c5.q)=0 v(xarray.xr15c5.qb)={vdd}
.ic v(xarray.xr15c6.q)={vdd} v(xarray.xr15c6.qb)=0
.ic v(xarray.xr15c7.q)=0 v(xarray.xr15c7.qb)={vdd}
.ic v(xarray.xr15c8.q)={vdd} v(xarray.xr15c8.qb)=0
.ic v(xarray.xr15c9.q)=0 v(xarray.xr15c9.qb)={vdd}
.ic v(xarray.xr15c10.q)={vdd} v(xarray.xr15c10.qb)=0
.ic v(xarray.xr15c11.q)=0 v(xarray.xr15c11.qb)={vdd}
.ic v(xarray.xr15c12.q)={vdd} v(xarray.xr15c12.qb)=0
.ic v(xarray.xr15c13.q)=0 v(xarray.xr15c13.qb)={vdd}
.ic v(xarray.xr15c14.q)={vdd} v(xarray.xr15c14.qb)=0
.ic v(xarray.xr15c15.q)=0 v(xarray.xr15c15.qb)={vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.save v(VDD) v(PCH) v(WDE_IN) v(RWL_LOW) v(PCH_N) v(WDE) v(WDE_N) v(BL0) v(BR0)
.save v(PROCESS_PROBE) v(TEMPERATURE_PROBE) v(xarray.xr10c0.q) i(VDD) i(VDDARR) i(VSSWD)
.tran 100p 50n

.control
set num_threads=1
run
let supply = vecmax(v(vdd))
let half = supply/2
let failed = 0

* thresholds
* vth_v of tables/mos_lv.csv at the corner's process and temperature: the
* write driver's enable NMOS (W 1.0 um, L 0.13 um) and the precharge PMOS
* (W 0.6 um, L 0.20 um). The kit's relative oxide thickness names the process.
let toxo = -1
let celsius = -1000
meas tran toxo find v(process_probe) at=1n
meas tran celsius find v(temperature_probe) at=1n
let vtn = -1
let vtp = -1
if abs(toxo - 1.00) < 0.005 and abs(celsius - 27) < 0.5
  let vtn = 0.4517
  let vtp = 0.4202
end
if abs(toxo - 1.04) < 0.005 and abs(celsius + 40) < 0.5
  let vtn = 0.5503
  let vtp = 0.5145
end
if abs(toxo - 1.04) < 0.005 and abs(celsius - 85) < 0.5
  let vtn = 0.4756
  let vtp = 0.4353
end
if abs(toxo - 0.96) < 0.005 and abs(celsius - 85) < 0.5
  let vtn = 0.3501
  let vtp = 0.3170
end
if abs(toxo - 0.96) < 0.005 and abs(celsius + 40) < 0.5
  let vtn = 0.4335
  let vtp = 0.4044
end
if abs(toxo - 1.02) < 0.005 and abs(celsius + 40) < 0.5
  let vtn = 0.5219
  let vtp = 0.4330
end
if abs(toxo - 0.98) < 0.005 and abs(celsius - 85) < 0.5
  let vtn = 0.3809
  let vtp = 0.4066
end
if vtn < 0 or vtp < 0
  let failed = failed + 1
  echo error: no threshold for relative oxide $&toxo at $&celsius C
end
let precharge_level = supply - vtp

* enable and precharge edges, both writes
let pch_off1 = -1
let pch_off2 = -1
let pch_on1 = -1
let pch_on2 = -1
let wde_on1 = -1
let wde_on2 = -1
let wde_off1 = -1
let wde_off2 = -1
meas tran pch_off1 when v(pch_n)=$&precharge_level rise=1
meas tran pch_off2 when v(pch_n)=$&precharge_level rise=2
meas tran pch_on1 when v(pch_n)=$&precharge_level fall=1
meas tran pch_on2 when v(pch_n)=$&precharge_level fall=2
meas tran wde_on1 when v(wde)=$&vtn rise=1
meas tran wde_on2 when v(wde)=$&vtn rise=2
meas tran wde_off1 when v(wde)=$&vtn fall=1
meas tran wde_off2 when v(wde)=$&vtn fall=2
if pch_off1 < 0 or pch_off2 < 0 or pch_on1 < 0 or pch_on2 < 0
  let failed = failed + 1
end
if wde_on1 < 0 or wde_on2 < 0 or wde_off1 < 0 or wde_off2 < 0
  let failed = failed + 1
end
let start_gap = min(wde_on1 - pch_off1, wde_on2 - pch_off2)
let end_gap = min(pch_on1 - wde_off1, pch_on2 - wde_off2)

* crowbar current
* The part of the precharge current that the write drivers sink at the same
* time is taken as the smaller of the array's supply current and the write
* drivers' ground current, each less its value at 1.8 ns, before any edge.
* It is taken in the first write only, because a flipping cell draws supply
* current while the drivers discharge its bitline. Each window runs from
* 0.5 ns before the earlier of the two threshold crossings to 0.5 ns after
* the later.
let array_quiet = -1
let write_quiet = -1
meas tran array_quiet find i(vddarr) at=1.8n
meas tran write_quiet find i(vsswd) at=1.8n
let array_current = i(vddarr) - array_quiet
let write_current = i(vsswd) - write_quiet
let both = (array_current + write_current - abs(array_current - write_current))/2
let crowbar = (both + abs(both))/2
let window_from = vector(2)
let window_to = vector(2)
let window_from[0] = min(pch_off1, wde_on1) - 0.5e-9
let window_to[0] = max(pch_off1, wde_on1) + 0.5e-9
let window_from[1] = min(pch_on1, wde_off1) - 0.5e-9
let window_to[1] = max(pch_on1, wde_off1) + 0.5e-9
let peak = vector(2)
let charge = vector(2)
foreach window 0 1
  let from = window_from[$window]
  let to = window_to[$window]
  let found = -1
  meas tran found max crowbar from=$&from to=$&to
  let peak[$window] = found
  let found = -1
  meas tran found integ crowbar from=$&from to=$&to
  let charge[$window] = found
end

* supply charge of the first write's cycle, against which a reordering of the
* enables can be weighed
let cycle_charge = -1
meas tran cycle_charge integ i(vdd) from=1.8n to=26.8n

* the cell kept its 1 and then took the 0
let q_write1 = -1
let q_write0 = -1
meas tran q_write1 find v(xarray.xr10c0.q) at=26n
meas tran q_write0 find v(xarray.xr10c0.q) at=49.5n
let bits_written = (q_write1 gt half) + (q_write0 lt half)

if failed > 0
  echo error: $&failed measure groups failed
else
  let vtn_v = vtn
  let precharge_level_v = precharge_level
  let start_gap_ns = start_gap*1e9
  let end_gap_ns = end_gap*1e9
  let start_gap_write1_ns = (wde_on1 - pch_off1)*1e9
  let start_gap_write0_ns = (wde_on2 - pch_off2)*1e9
  let end_gap_write1_ns = (pch_on1 - wde_off1)*1e9
  let end_gap_write0_ns = (pch_on2 - wde_off2)*1e9
  let start_crowbar_peak_ua = peak[0]*1e6
  let end_crowbar_peak_ua = peak[1]*1e6
  let start_crowbar_fc = charge[0]*1e15
  let end_crowbar_fc = charge[1]*1e15
  echo vtn_v = $&vtn_v
  echo precharge_level_v = $&precharge_level_v
  echo start_gap_write1_ns = $&start_gap_write1_ns
  echo start_gap_write0_ns = $&start_gap_write0_ns
  echo end_gap_write1_ns = $&end_gap_write1_ns
  echo end_gap_write0_ns = $&end_gap_write0_ns
  echo start_gap_ns = $&start_gap_ns
  echo end_gap_ns = $&end_gap_ns
  echo start_crowbar_peak_ua = $&start_crowbar_peak_ua
  echo end_crowbar_peak_ua = $&end_crowbar_peak_ua
  echo start_crowbar_fc = $&start_crowbar_fc
  echo end_crowbar_fc = $&end_crowbar_fc
  let write_cycle_charge_fc = -cycle_charge*1e15
  echo write_cycle_charge_fc = $&write_cycle_charge_fc
  echo bits_written = $&bits_written
end
.endc
.end
