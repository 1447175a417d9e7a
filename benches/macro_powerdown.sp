Louvik macro power-down bench

* Supplies
* They ramp up from 0 V over the first 2 us, as in the whole-circuit benches.
* The bench buffers' supply is up from the start, so PD is high from time zero.
VAVDD avdd 0 PWL(0 0 2u {vdd})
VDVDD dvdd 0 PWL(0 0 2u {vddd})
VBENCH vbench 0 {vddd}
VBIAS vbias 0 PWL(0 0 2u {vdd})

* Reference from a kit NMOS mirror
* Its own current is drawn from VBIAS, not from AVDD.
IREF vbias nref PWL(0 0 2u 1u)
XMREF1 nref nref 0 0 sg13_hv_nmos w=4u l=16u
XMREF2 ibias nref 0 0 sg13_hv_nmos w=4u l=16u

* Input at +1 V differential
VINP vin_p 0 PWL(0 0 2u 1.4)
VINN vin_n 0 PWL(0 0 2u 0.4)
RSP vin_p inp 1k
RSN vin_n inn 1k

* Clock running, PD held high, through kit buffers
VCLK clk_src 0 PULSE(0 {vddd} 10u 2n 2n 4.998u 10u)
VPD pd_src 0 {vddd}
XBCLK clk clk_src vbench 0 sg13g2_buf_1
XBPD pd pd_src vbench 0 sg13g2_buf_1

* SAR input loads
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

* Solver settings of the kit-cell power-down deck
* With the kit's logic cells as transistors, ngspice stops with a time step
* too small where a bench edge crosses a cell's threshold unless the charge
* tolerance is small and every node has a little capacitance (Design
* failures, kit-cell power-down deck stopped by the solver).
.option chgtol=1e-16 cshunt=1e-14 trtol=1

XDUT inp inn outp outn ibias clk pd ready avdd dvdd 0 louvik

.control
set num_threads=1
save v(clk) v(pd) v(ready) i(vavdd) i(vdvdd)
tran 10n 40u 0 100n

* Mean supply current over the last two clock periods
meas tran avdd_a avg i(vavdd) from=20u to=40u
meas tran dvdd_a avg i(vdvdd) from=20u to=40u
meas tran ready_v max v(ready) from=20u to=40u
let powerdown_na = -(avdd_a + dvdd_a) * 1e9
let powerdown_dvdd_na = -dvdd_a * 1e9
let ready_mv = ready_v * 1e3
print powerdown_na powerdown_dvdd_na ready_mv
.endc
.end
