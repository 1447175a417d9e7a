Louvik PD-on-a-clock-edge bench
.include circuits/louvik.sp
.include circuits/louvik_gates.sp
.include circuits/sequencer_supply.sp
.include build/gds/wake_sequencer_core.sp

* PD rising near a rising clock edge, with the sequencer as kit cells
* The macro is released at 27.5 us as in the power-down deck, so its bias is
* on from the edge at 40 us, and PD rises again pd_lead ahead of the rising
* clock edge at 50 us. The clock gate's latch then either closes before the
* edge or passes it, and the gated clock must give no pulse or a whole one.
* python3 -m louvik.pd_edge sets pd_lead in a copy of this deck for each run.

* Supplies, ramped as in the wake-up deck
VAVDDA avdd_a 0 PWL(0 0 2u {vdd})
VDVDDA dvdd_a 0 PWL(0 0 2u {vddd})
VBENCH vbench 0 PWL(0 0 2u {vddd})
VBIAS vbias 0 PWL(0 0 2u {vdd})

* Reference from a kit NMOS mirror, on for the whole run
IREFA vbias nref_a PWL(0 0 2u 1u)
XMREFA1 nref_a nref_a 0 0 sg13_hv_nmos w=4u l=16u
XMREFA2 ibias_a nref_a 0 0 sg13_hv_nmos w=4u l=16u

* Input at +1 V differential
VINPA vin_pa 0 1.4
VINNA vin_na 0 0.4
RSPA vin_pa inp_a 1k
RSNA vin_na inn_a 1k

* Clock, the release mid-period, and PD again pd_lead before the rising clock
* edge at 50 us, through kit buffers. CLK stays low until 10 us, after the
* supplies are up.
.param pd_lead=0
VCLK clk_src 0 PULSE(0 {vddd} 10u 2n 2n 4.998u 10u)
VPDA pd_a_src 0 PWL(0 {vddd} 27.5u {vddd} 27.502u 0 {50u-pd_lead} 0 {50.002u-pd_lead} {vddd})
XBCLK clk clk_src vbench 0 sg13g2_buf_2
XBPDA pd_a pd_a_src vbench 0 sg13g2_buf_1

* SAR input loads
XCLPA outp_a 0 cap_cmim w=18.2u l=18.2u
XCLNA outn_a 0 cap_cmim w=18.2u l=18.2u

* Solver
* With the kit's logic cells as transistors, ngspice stopped with a time step
* too small where a bench edge crossed a cell's threshold, 0.6 ns into a 2 ns
* edge, whatever node it named, as if a device gave no answer at one bias.
* A charge tolerance of 0.1 fC, in place of the default 10 fC that is ten
* times the charge of a logic node, with 10 fF on every node and trtol=1,
* runs to the end at the three corners of the power-down deck; fewer of
* these settings did not (Design failures, kit-cell power-down deck stopped
* by the solver).
.option chgtol=1e-16 cshunt=1e-14 trtol=1

XDUTA inp_a inn_a outp_a outn_a ibias_a clk pd_a ready_a avdd_a dvdd_a 0 louvik_gates

.control
set num_threads=1
save v(clk) v(pd_a) v(xduta.clk_gated) v(xduta.xana.clkh) v(xduta.vddl)
tran 10n 56u 0 100n
let clk = v(clk)
let pd_a = v(pd_a)
let clk_gated_a = v(xduta.clk_gated)
let clkh_a = v(xduta.xana.clkh)
let vddl_a = v(xduta.vddl)
set wr_singlescale
set wr_vecnames
wrdata edge.txt clk pd_a clk_gated_a clkh_a vddl_a
.endc
.end
