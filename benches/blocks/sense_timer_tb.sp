sense timer testbench
* ============================================================================
* sense_timer_tb.sp  Read, write, read through the timer and drivers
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
* A 1 Tohm shunt on every node keeps the floating stack nodes of the cells
* solvable at -40 C, where the run otherwise stalls. It adds at most 1 pA.
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supply and controller outputs
* ----------------------------------------------------------------------------
VDD VDD 0 {vdd}

* read row 5, write ones into row 10, read row 10, one access per 25 ns from 2 ns
VPCH  PCH_SOURCE  0 PWL(0n {vdd} 2n {vdd} 2.1n 0 14.5n 0 14.6n {vdd} 27n {vdd} 27.1n 0 39.5n 0 39.6n {vdd} 52n {vdd} 52.1n 0 64.5n 0 64.6n {vdd})
VWLE  WLE_SOURCE  0 PWL(0n 0 2n 0 2.1n {vdd} 14.5n {vdd} 14.6n 0 27n 0 27.1n {vdd} 39.5n {vdd} 39.6n 0 52n 0 52.1n {vdd} 64.5n {vdd} 64.6n 0)
VSNE  SNE_SOURCE  0 PWL(0n 0 2n 0 2.1n {vdd} 14.5n {vdd} 14.6n 0 52n 0 52.1n {vdd} 64.5n {vdd} 64.6n 0)
VWRT  WRITE_SOURCE 0 PWL(0n 0 27n 0 27.1n {vdd} 39.5n {vdd} 39.6n 0)
VA0   A0_SOURCE   0 PWL(0n {vdd} 27n {vdd} 27.1n 0)
VA1   A1_SOURCE   0 PWL(0n 0 27n 0 27.1n {vdd})
VA2   A2_SOURCE   0 PWL(0n {vdd} 27n {vdd} 27.1n 0)
VA3   A3_SOURCE   0 PWL(0n 0 27n 0 27.1n {vdd})
VD    D_SOURCE    0 {vdd}

XBUFPCH  PCH    PCH_SOURCE   VDD 0 sg13g2_buf_2
XBUFWLE  WLE    WLE_SOURCE   VDD 0 sg13g2_buf_2
XBUFSNE  SNE    SNE_SOURCE   VDD 0 sg13g2_buf_2
XBUFWWLE WWLE   WRITE_SOURCE VDD 0 sg13g2_buf_2
XBUFWDE  WDE_IN WRITE_SOURCE VDD 0 sg13g2_buf_2
XBUFA0   A0     A0_SOURCE    VDD 0 sg13g2_buf_2
XBUFA1   A1     A1_SOURCE    VDD 0 sg13g2_buf_2
XBUFA2   A2     A2_SOURCE    VDD 0 sg13g2_buf_2
XBUFA3   A3     A3_SOURCE    VDD 0 sg13g2_buf_2
XBUFD    D      D_SOURCE     VDD 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Array, decoder, timing and columns
* ----------------------------------------------------------------------------
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BR0 BR1 BR2 BR3 BR4 BR5 BR6 BR7 BR8 BR9 BR10 BR11 BR12 BR13 BR14 BR15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWWL PCH_N VDD 0 sram_array
XDEC A0 A1 A2 A3 WLE WWLE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD 0 row_decoder
XTIMER WLE SNE RWWL SAE RWL_LOW VDD 0 sense_timer
XPCH   PCH RWL_LOW PCH_N VDD 0 pch_driver
XWDE   WDE_IN RWL_LOW WDE WDE_N VDD 0 wde_driver
CW_SAE   SAE   0 6.4f
CW_WDE   WDE   0 6.4f
CW_WDE_N WDE_N 0 6.4f

XWD0  D WDE WDE_N BL0 BR0 VDD 0 write_driver
XWD1  D WDE WDE_N BL1 BR1 VDD 0 write_driver
XWD2  D WDE WDE_N BL2 BR2 VDD 0 write_driver
XWD3  D WDE WDE_N BL3 BR3 VDD 0 write_driver
XWD4  D WDE WDE_N BL4 BR4 VDD 0 write_driver
XWD5  D WDE WDE_N BL5 BR5 VDD 0 write_driver
XWD6  D WDE WDE_N BL6 BR6 VDD 0 write_driver
XWD7  D WDE WDE_N BL7 BR7 VDD 0 write_driver
XWD8  D WDE WDE_N BL8 BR8 VDD 0 write_driver
XWD9  D WDE WDE_N BL9 BR9 VDD 0 write_driver
XWD10 D WDE WDE_N BL10 BR10 VDD 0 write_driver
XWD11 D WDE WDE_N BL11 BR11 VDD 0 write_driver
XWD12 D WDE WDE_N BL12 BR12 VDD 0 write_driver
XWD13 D WDE WDE_N BL13 BR13 VDD 0 write_driver
XWD14 D WDE WDE_N BL14 BR14 VDD 0 write_driver
XWD15 D WDE WDE_N BL15 BR15 VDD 0 write_driver

XSA0  BL0 BR0 SAE OUTP0 OUTN0 VDD 0 sense_amp
XSA1  BL1 BR1 SAE OUTP1 OUTN1 VDD 0 sense_amp
XSA2  BL2 BR2 SAE OUTP2 OUTN2 VDD 0 sense_amp
XSA3  BL3 BR3 SAE OUTP3 OUTN3 VDD 0 sense_amp
XSA4  BL4 BR4 SAE OUTP4 OUTN4 VDD 0 sense_amp
XSA5  BL5 BR5 SAE OUTP5 OUTN5 VDD 0 sense_amp
XSA6  BL6 BR6 SAE OUTP6 OUTN6 VDD 0 sense_amp
XSA7  BL7 BR7 SAE OUTP7 OUTN7 VDD 0 sense_amp
XSA8  BL8 BR8 SAE OUTP8 OUTN8 VDD 0 sense_amp
XSA9  BL9 BR9 SAE OUTP9 OUTN9 VDD 0 sense_amp
XSA10 BL10 BR10 SAE OUTP10 OUTN10 VDD 0 sense_amp
XSA11 BL11 BR11 SAE OUTP11 OUTN11 VDD 0 sense_amp
XSA12 BL12 BR12 SAE OUTP12 OUTN12 VDD 0 sense_amp
XSA13 BL13 BR13 SAE OUTP13 OUTN13 VDD 0 sense_amp
XSA14 BL14 BR14 SAE OUTP14 OUTN14 VDD 0 sense_amp
XSA15 BL15 BR15 SAE OUTP15 OUTN15 VDD 0 sense_amp

* row 5 holds 0 in column 0, row 10 holds 0 everywhere before the write
.ic v(xarray.xr5c0.q)=0 v(xarray.xr5c0.qb)={vdd}
.ic v(xarray.xr10c0.q)=0 v(xarray.xr10c0.qb)={vdd}
.ic v(xarray.xr10c1.q)=0 v(xarray.xr10c1.qb)={vdd}
.ic v(xarray.xr10c2.q)=0 v(xarray.xr10c2.qb)={vdd}
.ic v(xarray.xr10c3.q)=0 v(xarray.xr10c3.qb)={vdd}
.ic v(xarray.xr10c4.q)=0 v(xarray.xr10c4.qb)={vdd}
.ic v(xarray.xr10c5.q)=0 v(xarray.xr10c5.qb)={vdd}
.ic v(xarray.xr10c6.q)=0 v(xarray.xr10c6.qb)={vdd}
.ic v(xarray.xr10c7.q)=0 v(xarray.xr10c7.qb)={vdd}
.ic v(xarray.xr10c8.q)=0 v(xarray.xr10c8.qb)={vdd}
.ic v(xarray.xr10c9.q)=0 v(xarray.xr10c9.qb)={vdd}
.ic v(xarray.xr10c10.q)=0 v(xarray.xr10c10.qb)={vdd}
.ic v(xarray.xr10c11.q)=0 v(xarray.xr10c11.qb)={vdd}
.ic v(xarray.xr10c12.q)=0 v(xarray.xr10c12.qb)={vdd}
.ic v(xarray.xr10c13.q)=0 v(xarray.xr10c13.qb)={vdd}
.ic v(xarray.xr10c14.q)=0 v(xarray.xr10c14.qb)={vdd}
.ic v(xarray.xr10c15.q)=0 v(xarray.xr10c15.qb)={vdd}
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

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.save v(VDD) v(WLE) v(SNE) v(SAE) v(PCH_N) v(RWL_LOW) v(WDE) v(WDE_N)
.save v(rwwl) v(BL0) v(BR0) v(WL5) v(WL10) v(WWL10)
.tran 100p 72n

.control
set num_threads=1
run
let supply = vecmax(v(vdd))
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let full = supply - 0.01
let failed = 0

* rising edges, both reads
let worst_sae = 0
let worst_replica = 0
let worst_wl = 0
let least_split = 10
foreach cycle 1 2
  let tsae = -1
  meas tran tsae when v(sae)=$&half rise=$cycle
  let twle = -1
  if $cycle eq 1
    meas tran twle when v(wle)=$&half rise=1
  else
    meas tran twle when v(wle)=$&half rise=3
  end
  if tsae < 0 or twle < 0
    let failed = failed + 1
  else
    if tsae - twle > worst_sae
      let worst_sae = tsae - twle
    end
    let bl = -1
    let br = -1
    meas tran bl find v(bl0) at=$&tsae
    meas tran br find v(br0) at=$&tsae
    if $cycle eq 1
      let split = br - bl
    else
      let split = bl - br
    end
    if split < least_split
      let least_split = split
    end
  end
end
let delay = -1
meas tran delay trig v(wle) val=$&half rise=1 targ v(rwwl) val=$&high rise=1
if delay < 0
  let failed = failed + 1
end
let worst_replica = delay
let delay = -1
meas tran delay trig v(wle) val=$&half rise=1 targ v(wl5) val=$&high rise=1
if delay < 0
  let failed = failed + 1
end
let worst_wl = delay

* SAE release
let sae_fall = -1
meas tran sae_fall trig v(sne) val=$&half fall=1 targ v(sae) val=$&half fall=1
if sae_fall < 0
  let failed = failed + 1
end

* word lines low against precharge-on and write-driver release
let twl5 = -1
let twl10 = -1
let twwl10 = -1
let trep1 = -1
let trep2 = -1
let tpch1 = -1
let tpch2 = -1
let twde = -1
let twden = -1
let trwl = -1
let twlefall = -1
meas tran twl5 when v(wl5)=$&low fall=1
meas tran twl10 when v(wl10)=$&low fall=1
meas tran twwl10 when v(wwl10)=$&low fall=1
meas tran trep1 when v(rwwl)=$&low fall=1
meas tran trep2 when v(rwwl)=$&low fall=2
meas tran tpch1 when v(pch_n)=$&high fall=1
meas tran tpch2 when v(pch_n)=$&high fall=2
meas tran twde when v(wde)=$&high fall=1
meas tran twden when v(wde_n)=$&low rise=1
meas tran twlefall when v(wle)=$&half fall=1
meas tran trwl when v(rwl_low)=$&half rise=1
if twl5 < 0 or twl10 < 0 or twwl10 < 0 or trep1 < 0 or trep2 < 0
  let failed = failed + 1
end
if tpch1 < 0 or tpch2 < 0 or twde < 0 or twden < 0 or trwl < 0 or twlefall < 0
  let failed = failed + 1
end
let last_write_line = twl10
if twwl10 > twl10
  let last_write_line = twwl10
end
let write_release = twde
if twden < twde
  let write_release = twden
end
let pch_gap_read = tpch1 - twl5
let pch_gap_write = tpch2 - last_write_line
let pch_gap = pch_gap_read
if pch_gap_write < pch_gap
  let pch_gap = pch_gap_write
end
let wde_gap = write_release - last_write_line
let replica_gap = trep2 - last_write_line
let rwl_delay = trwl - twlefall

* bitline recovery after the write
let recovery = -1
meas tran recovery trig v(pch_n) val=$&high fall=2 targ v(br0) val=$&full rise=1 td=40n
if recovery < 0
  let failed = failed + 1
end

if failed > 0
  echo error: $&failed measure groups failed
else
  let wle_to_sae_ns = worst_sae*1e9
  let wle_to_replica_ns = worst_replica*1e9
  let wle_to_wl_ns = worst_wl*1e9
  let split_at_sae_mv = least_split*1e3
  let sne_to_sae_fall_ns = sae_fall*1e9
  let wle_fall_to_rwl_low_ns = rwl_delay*1e9
  let replica_after_wwl_ns = replica_gap*1e9
  let pch_gap_ns = pch_gap*1e9
  let wde_gap_ns = wde_gap*1e9
  let bitline_recovery_ns = recovery*1e9
  echo wle_to_wl_ns = $&wle_to_wl_ns
  echo wle_to_replica_ns = $&wle_to_replica_ns
  echo wle_to_sae_ns = $&wle_to_sae_ns
  echo split_at_sae_mv = $&split_at_sae_mv
  echo sne_to_sae_fall_ns = $&sne_to_sae_fall_ns
  echo wle_fall_to_rwl_low_ns = $&wle_fall_to_rwl_low_ns
  echo replica_after_wwl_ns = $&replica_after_wwl_ns
  echo pch_gap_ns = $&pch_gap_ns
  echo wde_gap_ns = $&wde_gap_ns
  echo bitline_recovery_ns = $&bitline_recovery_ns
end
.endc
.end
