Louvik sensor range sine bench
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

* Sensor input, 1.2 Vpp on INP at 15/32 fs about 0.6 V, INN at 0.6 V
* Both sides see the main sine bench's 1 kOhm, and both ramp up with the
* supplies.
.param rsource=1k
VCM vcm 0 PWL(0 0 2u 0.6)
VINP vin_p vcm SIN(0 0.6 46.875k)
VINN vin_n vcm 0
RSP vin_p inp {rsource}
RSN vin_n inn {rsource}

* Clock and power-down through kit buffers
* CLK stays low until 10 us, well after the supplies are up, so that no clock
* edge meets the ramp of PD. The release at 23 us falls mid-period, so READY
* comes on the 65th edge.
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
save v(avdd) v(dvdd) v(clk) v(pd) v(ready) v(vin_p) v(vin_n) v(outp) v(outn) i(vavdd) i(vdvdd)
tran 10n 1.016m 0 100n
let clk = v(clk)
let pd = v(pd)
let ready = v(ready)
let vin_p = v(vin_p)
let vin_n = v(vin_n)
let outp = v(outp)
let outn = v(outn)
let i_avdd = -i(vavdd)
let i_dvdd = -i(vdvdd)
let v_avdd = v(avdd)
let v_dvdd = v(dvdd)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk pd ready vin_p vin_n outp outn i_avdd i_dvdd v_avdd v_dvdd
.endc
.end
