sense amplifier noise estimate
* ============================================================================
* sense_amp_noise.sp  StrongARM input noise, an estimate from .noise
* ============================================================================
.include $ROOT/cells/sense_amp.sp

* ngspice has no periodic noise analysis, so the clocked amplifier is
* linearised at the start of its decision: SAE high, both inputs at VDD and
* both outputs still at VDD, where the input pair's current noise is
* integrated on the inner nodes. The outputs are held at VDD by 0 V sources
* whose current difference is read through a noiseless transresistance, a
* probe of the bench only. The input-referred density in the flat band
* (10 MHz) is taken over the noise bandwidth 1/(2 T) of an integration time T
* of 0.1 ns, shorter than the resolve time at every corner, so the figure is
* high. It is an estimate and is printed as one.

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
VDD    VDD        0 {vdd}
VSAE   SAE_SOURCE 0 {vdd}
VBL    BL_SOURCE  0 {vdd} ac 1
VBR    BR_SOURCE  0 {vdd}
RSAE   SAE_SOURCE SAE 50
RBL    BL_SOURCE  BL  1k
RBR    BR_SOURCE  BR  1k
CBL    BL 0 12f
CBR    BR 0 12f
VOUTP  VDD OUTP 0
VOUTN  VDD OUTN 0

XDUT   BL BR SAE OUTP OUTN VDD 0 sense_amp

* Current difference probe, 1 V per mA
HOUTP  PROBE_P 0 VOUTP 1k
HOUTN  PROBE_N 0 VOUTN 1k

.noise v(PROBE_P,PROBE_N) VBL dec 20 1k 10g

.control
set num_threads=1
run
setplot noise1
* 20 points a decade from 1 kHz: point 60 is 1 MHz, point 80 is 10 MHz
let density_frequency_mhz = real(frequency[80])/1e6
let input_density_nv = inoise_spectrum[80]*1e9
let input_density_1meg_nv = inoise_spectrum[60]*1e9
let input_density_100meg_nv = inoise_spectrum[100]*1e9
let input_noise_estimate_uv = inoise_spectrum[80]*sqrt(1/(2*0.1e-9))*1e6
print density_frequency_mhz input_density_nv input_density_1meg_nv input_density_100meg_nv input_noise_estimate_uv
.endc
.end
