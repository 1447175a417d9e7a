Louvik supply-ramp bench
.include circuits/louvik.sp

* RTL sequencer
* The RTL holds unknown states until its input bridge reads PD high at half
* of the final DVDD, and the output bridge drives an unknown as 0.5 V into the
* macro's DVDD buffers. Over the DVDD ramp the bench therefore shows the RTL's
* unknown state, not the power-up state of a sequencer built from kit cells.
.model wake_sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"])

* Supply order
* python3 -m louvik.ramp runs this deck twice, each copy in its own folder,
* with AVDD first (avdd_start=0, dvdd_start=100u) and with DVDD first.
.param avdd_start=0
.param dvdd_start=100u

* Supply ramps
* Each ramp lasts 50 us, and the other supply stays at 0 V for 50 us after
* the first is up, so the level shifters sit with AVDD and no DVDD or the
* reverse.
VAVDD avdd 0 PULSE(0 {vdd} {avdd_start} 50u 50u 1 2)
VDVDD dvdd 0 PULSE(0 {vddd} {dvdd_start} 50u 50u 1 2)
VBIAS vbias 0 {vdd}

* Reference from a kit NMOS mirror, on for the whole run
IREF vbias nref 1u
XMREF1 nref nref 0 0 sg13_hv_nmos w=4u l=16u
XMREF2 ibias nref 0 0 sg13_hv_nmos w=4u l=16u

* Inputs at +1 V differential, from a source that is up from the start
VINP vin_p 0 1.4
VINN vin_n 0 0.4
RSP vin_p inp 1k
RSN vin_n inn 1k

* Clock and power-down through kit buffers on the macro's DVDD
* The chip's logic drives PD and CLK from DVDD, so PD is only as high as DVDD
* while it ramps. CLK stays low until 160 us, after both supplies are up, so
* that no clock edge meets PD on its ramp. PD falls at 173 us, mid-period.
VCLK clk_src 0 PULSE(0 {vddd} 160u 2n 2n 4.998u 10u)
VPD pd_src 0 PWL(0 {vddd} 173u {vddd} 173.002u 0)
XBCLK clk clk_src dvdd 0 sg13g2_buf_1
XBPD pd pd_src dvdd 0 sg13g2_buf_1

* SAR input load
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

XDUT inp inn outp outn ibias clk pd ready avdd dvdd 0 louvik

.control
set num_threads=1
* PD and CLK are the sequencer's bridge inputs, which the post checks
save v(avdd) v(dvdd) v(clk) v(pd) v(ready) v(xdut.xbnd.xana.enh) v(xdut.xbnd.xana.clkh) v(xdut.xbnd.xana.tfh)
+ i(vavdd)
tran 10n 845u 0 100n
let avdd = v(avdd)
let dvdd = v(dvdd)
let clk = v(clk)
let pd = v(pd)
let ready = v(ready)
let enh = v(xdut.xbnd.xana.enh)
let clkh = v(xdut.xbnd.xana.clkh)
let tfh = v(xdut.xbnd.xana.tfh)
let i_avdd = -i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata wave.txt avdd dvdd clk pd ready enh clkh tfh i_avdd
.endc
.end
