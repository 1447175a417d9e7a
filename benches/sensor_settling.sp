Louvik sensor range settling bench
.include circuits/louvik.sp
.model wake_sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"])

* Supplies
* They ramp up from 0 V over the first 2 us, with the reference and the
* input's common mode, so the operating point is found with every node at
* 0 V. From a DC start the solver found no operating point for some netlists
* of the extracted core.
VAVDD avdd 0 PWL(0 0 2u {vdd})
VDVDD dvdd 0 PWL(0 0 2u {vddd})
* The bench buffers' supply is up from the start, so PD reaches the
* sequencer high from time zero. Ramped with DVDD, PD crossed the bridge
* threshold at 1.006 us, and d_cosim stopped there with a time reversal in
* the Icarus shim at the slow corner.
VBENCH vbench 0 {vddd}
VBIAS vbias 0 PWL(0 0 2u {vdd})

* Reference from a kit NMOS mirror, on for the whole run
IREF vbias nref PWL(0 0 2u 1u)
XMREF1 nref nref 0 0 sg13_hv_nmos w=4u l=16u
XMREF2 ibias nref 0 0 sg13_hv_nmos w=4u l=16u

* Alternating and steady 0 and 1.2 V steps on INP, INN at 0.6 V
* Each level changes 0.2 us after a falling clock edge, so hold feedthrough
* counts. Eight alternating samples follow READY, then five at 0 V and five
* at 1.2 V, and three at 0.6 V give the outputs' mid-range levels. The
* steps ride on a common level that ramps up with the supplies.
VSTEP vstep 0 PWL(0 0 2u 0.6 685.2u 0.6 685.21u -0.6 695.2u -0.6 695.21u 0.6 705.2u 0.6 705.21u -0.6
+ 715.2u -0.6 715.21u 0.6 725.2u 0.6 725.21u -0.6 735.2u -0.6 735.21u 0.6 745.2u 0.6 745.21u -0.6
+ 755.2u -0.6 755.21u 0.6 765.2u 0.6 765.21u -0.6 815.2u -0.6 815.21u 0.6 865.2u 0.6 865.21u 0)
VCM vcm 0 PWL(0 0 2u 0.6)
BINP vin_p 0 V=v(vcm)+v(vstep)
BINN vin_n 0 V=v(vcm)
RSP vin_p inp 1k
RSN vin_n inn 1k

* Clock and power-down through kit buffers
* CLK stays low until 10 us, well after the supplies are up, so that no clock
* edge meets the ramp of PD. The release at 23 us falls mid-period.
VCLK clk_src 0 PULSE(0 {vddd} 10u 2n 2n 4.998u 10u)
VPD pd_src 0 PWL(0 {vddd} 23u {vddd} 23.002u 0)
XBCLK clk clk_src vbench 0 sg13g2_buf_1
XBPD pd pd_src vbench 0 sg13g2_buf_1

* SAR input load
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

XDUT inp inn outp outn ibias clk pd ready avdd dvdd 0 louvik

.control
set num_threads=1
* PD and CLK are the sequencer's bridge inputs, which the post checks
save v(clk) v(pd) v(ready) v(vin_p) v(vin_n) v(outp) v(outn)
tran 10n 897u 0 100n
let clk = v(clk)
let pd = v(pd)
let ready = v(ready)
let vin_p = v(vin_p)
let vin_n = v(vin_n)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk pd ready vin_p vin_n outp outn
.endc
.end
