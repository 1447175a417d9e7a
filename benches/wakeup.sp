Louvik wake-up bench
.include circuits/louvik.sp
.model wake_sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"])

* One macro a deck
* python3 -m louvik.wakeup runs this deck twice, each copy in its own folder.
* Macro A is released mid-period with the input going from +1 V to -1 V.
* Macro B is released 0.1 us before a rising clock edge with the opposite
* input. The RTL sees the release ahead of that edge at any lead, and a
* lead under 1 ns would void the run in d_cosim.
.param release=33u
.param sign=1

* Supplies
* They ramp up from 0 V over the first 2 us, with the reference and the
* input, so the operating point is found with every node at 0 V. From a DC
* start the solver found no operating point for some netlists of the
* extracted core.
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

* Input at 1 V differential
* It flips to the opposite level 0.2 us into the last hold before READY,
* so the first valid track phase must move the sample by 2 V.
VCM vcm 0 PWL(0 0 2u 0.9)
VDIFF vdiff 0 PWL(0 0 2u {sign} 675.2u {sign} 675.21u {-sign})
BINP vin_p 0 V=v(vcm)+0.5*v(vdiff)
BINN vin_n 0 V=v(vcm)-0.5*v(vdiff)
RSP vin_p inp 1k
RSN vin_n inn 1k

* Clock and release through kit buffers
* CLK stays low until 10 us, well after the supplies are up, so that no
* clock edge meets the ramp of PD.
VCLK clk_src 0 PULSE(0 {vddd} 10u 2n 2n 4.998u 10u)
VPD pd_src 0 PWL(0 {vddd} {release} {vddd} {release+2n} 0)
XBCLK clk clk_src vbench 0 sg13g2_buf_2
XBPD pd pd_src vbench 0 sg13g2_buf_1

* SAR input load
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

XDUT inp inn outp outn ibias clk pd ready avdd dvdd 0 louvik

.control
set num_threads=1
* PD and CLK are the sequencer's bridge inputs, which the post checks
save v(clk) v(pd) v(ready) v(outp) v(outn) i(vavdd) i(vdvdd)
tran 10n 907u 0 100n
let clk = v(clk)
let pd = v(pd)
let ready = v(ready)
let outp = v(outp)
let outn = v(outn)
let i_supply = -i(vavdd) - i(vdvdd)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk pd ready outp outn i_supply
.endc
.end
