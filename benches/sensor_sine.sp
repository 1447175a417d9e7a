Louvik sensor range sine bench
.include circuits/louvik_analog.sp

* Supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vddd}
VBIAS vbias 0 {vdd}

* Reference from a kit NMOS mirror
* The mirror's gate carries 1 pF. Without it the run stopped with a time
* step too small at a clock edge (62 us, or 252 us), naming this node.
IREF vbias nref 1u
XMREF1 nref nref 0 0 sg13_hv_nmos w=4u l=16u
XMREF2 ibias nref 0 0 sg13_hv_nmos w=4u l=16u
CREF nref 0 1p

* Sensor input, 1.2 Vpp on INP at 15/32 fs about 0.6 V, INN at 0.6 V
* Both sides see the main sine bench's 1 kOhm.
.param rsource=1k
VINP vin_p 0 SIN(0.6 0.6 46.875k)
VINN vin_n 0 0.6
RSP vin_p inp {rsource}
RSN vin_n inn {rsource}

* Controls through kit buffers, as the sequencer drives them
* The deck runs the analog level without the sequencer and starts from the
* operating point in forced track with the bias on, so it skips the 65-clock
* wake-up of the main benches (about 685 us of each) and simulates only the
* samples the post reads. TRACK_FORCE falls with the third rising clock edge
* at 22 us, as the sequencer releases it on the 64th, and the post treats the
* next rising edge as READY.
* The clock must run in forced track first. Released on the first rising
* edge after the operating point, the run stopped 14 ns later with a time
* step too small.
VCLK clk_src 0 PULSE(0 {vddd} 2u 2n 2n 4.998u 10u)
VEN en_src 0 {vddd}
VTF tf_src 0 PWL(0 {vddd} 22u {vddd} 22.002u 0)
XBCLK clk clk_src dvdd 0 sg13g2_buf_1
XBEN en en_src dvdd 0 sg13g2_buf_1
XBTF tf tf_src dvdd 0 sg13g2_buf_1

* SAR input load
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

XDUT inp inn outp outn ibias clk en tf avdd dvdd 0 louvik_analog

.control
set num_threads=1
save v(clk) v(tf) v(vin_p) v(vin_n) v(outp) v(outn)
tran 10n 369u 0 100n
let clk = v(clk)
let tf = v(tf)
let vin_p = v(vin_p)
let vin_n = v(vin_n)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk tf vin_p vin_n outp outn
.endc
.end
