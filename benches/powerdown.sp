Louvik power-down bench
.include circuits/louvik.sp
.include circuits/louvik_gates.sp
.include circuits/sequencer_supply.sp
.include build/gds/wake_sequencer_core.sp

* A macro with its sequencer as kit cells
* The power-down window and a mid-period release as in the wake-up deck's
* macro A, 5.5 us earlier, with the sequencer as the kit's transistors on its
* switched supply, so the power-down current includes the logic's own. Macro B
* of the wake-up bench takes the input of the opposite sign, which swaps the
* two sides, and drew the same current within 0.1 % at the fast corner, so it
* is left out here. The
* bias is released on the second clock, and PD rises again 2 us into the
* next high phase of CLK, where the gated clock must finish its pulse. The
* run stops there, because a whole wake-up of kit cells takes longer than CI
* allows. The wake-up decks take both macros on to READY with the RTL.

* Supplies, ramped as in the wake-up deck
VAVDDA avdd_a 0 PWL(0 0 2u {vdd})
VDVDDA dvdd_a 0 PWL(0 0 2u {vddd})
VBENCH vbench 0 PWL(0 0 2u {vddd})
VBIAS vbias 0 PWL(0 0 2u {vdd})

* Reference from a kit NMOS mirror, on for the whole run
IREFA vbias nref_a PWL(0 0 2u 1u)
XMREFA1 nref_a nref_a 0 0 sg13_hv_nmos w=4u l=16u
XMREFA2 ibias_a nref_a 0 0 sg13_hv_nmos w=4u l=16u

* Input at +1 V differential, ramped up with the supplies
VINPA vin_pa 0 PWL(0 0 2u 1.4)
VINNA vin_na 0 PWL(0 0 2u 0.4)
RSPA vin_pa inp_a 1k
RSNA vin_na inn_a 1k

* Clock, the release mid-period and PD again in a high phase, through kit buffers
* CLK stays low until 10 us, after the supplies are up.
VCLK clk_src 0 PULSE(0 {vddd} 10u 2n 2n 4.998u 10u)
VPDA pd_a_src 0 PWL(0 {vddd} 27.5u {vddd} 27.502u 0 42u 0 42.002u {vddd})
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
* runs to the end at the three corners; fewer of these settings did not
* (Design failures, kit-cell power-down deck stopped by the solver). The
* 10 fF on the nodes that the clock moves adds a few nA of clock current, so
* the figure is pessimistic.
.option chgtol=1e-16 cshunt=1e-14 trtol=1

XDUTA inp_a inn_a outp_a outn_a ibias_a clk pd_a ready_a avdd_a dvdd_a 0 louvik_gates

.control
set num_threads=1
save v(clk) v(pd_a) v(ready_a) v(xduta.clk_gated) v(xduta.bias_en) v(xduta.track_force)
+ v(xduta.vddl) v(xduta.pdl) i(vavdda) i(vdvdda)
tran 10n 47u 0 100n
let clk = v(clk)
let pd_a = v(pd_a)
let ready_a = v(ready_a)
let clk_gated_a = v(xduta.clk_gated)
let bias_en_a = v(xduta.bias_en)
let track_force_a = v(xduta.track_force)
let vddl_a = v(xduta.vddl)
let pdl_a = v(xduta.pdl)
let i_a = -i(vavdda) - i(vdvdda)
let id_a = -i(vdvdda)
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt clk pd_a ready_a clk_gated_a bias_en_a track_force_a vddl_a pdl_a i_a id_a
.endc
.end
