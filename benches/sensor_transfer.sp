Louvik sensor range DC transfer bench
.include circuits/louvik_analog.sp

* Supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vddd}
VBIAS vbias 0 {vdd}

* Reference from a kit NMOS mirror
IREF vbias nref 1u
XMREF1 nref nref 0 0 sg13_hv_nmos w=4u l=16u
XMREF2 ibias nref 0 0 sg13_hv_nmos w=4u l=16u

* INP from 0 to 1.2 V, INN at 0.6 V, through 1 kOhm a side
VINP vin_p 0 0.6
VINN vin_n 0 0.6
RSP vin_p inp 1k
RSN vin_n inn 1k

* Forced track through kit buffers
VCLK clk_src 0 0
VEN en_src 0 {vddd}
VTF tf_src 0 {vddd}
XBCLK clk clk_src dvdd 0 sg13g2_buf_1
XBEN en en_src dvdd 0 sg13g2_buf_1
XBTF tf tf_src dvdd 0 sg13g2_buf_1

* SAR input load
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

XDUT inp inn outp outn ibias clk en tf avdd dvdd 0 louvik_analog

* Solver setting
* A 1 TOhm shunt on every node holds the clock driver's stack nodes, which
* sit between two off devices, for the operating point at -40 C.
.option rshunt=1e12

.control
set num_threads=1
dc VINP 0 1.2 0.01
let vin_p = v(vin_p)
let vin_n = v(vin_n)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vin_p vin_n outp outn
.endc
.end
