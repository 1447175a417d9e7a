Louvik wake-up bench
.include circuits/louvik.sp

* Two sequencers in one d_cosim instance
* ngspice loads the Icarus runtime once a process, so this bench holds both
* macros' sequencers in one image and wires each louvik_boundary to its copy.
.model wake_sequencer_pair d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer_pair.vvp"])

* Supplies, one pair a macro
* They ramp up from 0 V over the first 2 us, with the reference, so the
* operating point is found with every node at 0 V. From a DC start the solver
* found no operating point for some netlists of the extracted core.
VAVDDA avdd_a 0 PWL(0 0 2u {vdd})
VDVDDA dvdd_a 0 PWL(0 0 2u {vddd})
VAVDDB avdd_b 0 PWL(0 0 2u {vdd})
VDVDDB dvdd_b 0 PWL(0 0 2u {vddd})
VBENCH vbench 0 PWL(0 0 2u {vddd})
VBIAS vbias 0 PWL(0 0 2u {vdd})

* References from kit NMOS mirrors, on for the whole run
IREFA vbias nref_a PWL(0 0 2u 1u)
XMREFA1 nref_a nref_a 0 0 sg13_hv_nmos w=4u l=16u
XMREFA2 ibias_a nref_a 0 0 sg13_hv_nmos w=4u l=16u
IREFB vbias nref_b PWL(0 0 2u 1u)
XMREFB1 nref_b nref_b 0 0 sg13_hv_nmos w=4u l=16u
XMREFB2 ibias_b nref_b 0 0 sg13_hv_nmos w=4u l=16u

* Inputs at +1 V and -1 V differential
* Both flip to the opposite level 0.2 us into the last hold before READY,
* so the first valid track phase must move the sample by 2 V.
VDIFF vdiff 0 PWL(0 1 675.2u 1 675.21u -1)
BINPA vin_pa 0 V=0.9+0.5*v(vdiff)
BINNA vin_na 0 V=0.9-0.5*v(vdiff)
BINPB vin_pb 0 V=0.9-0.5*v(vdiff)
BINNB vin_nb 0 V=0.9+0.5*v(vdiff)
RSPA vin_pa inp_a 1k
RSNA vin_na inn_a 1k
RSPB vin_pb inp_b 1k
RSNB vin_nb inn_b 1k

* Clock and two releases through kit buffers
* Macro A is released mid-period, macro B 0.5 ns before a rising clock edge.
VCLK clk_src 0 PULSE(0 {vddd} 0 2n 2n 4.998u 10u)
VPDA pd_a_src 0 PWL(0 {vddd} 33u {vddd} 33.002u 0)
VPDB pd_b_src 0 PWL(0 {vddd} 39.9995u {vddd} 40.0015u 0)
XBCLK clk clk_src vbench 0 sg13g2_buf_2
XBPDA pd_a pd_a_src vbench 0 sg13g2_buf_1
XBPDB pd_b pd_b_src vbench 0 sg13g2_buf_1

* SAR input loads
XCLPA outp_a 0 cap_cmim w=18.2u l=18.2u
XCLNA outn_a 0 cap_cmim w=18.2u l=18.2u
XCLPB outp_b 0 cap_cmim w=18.2u l=18.2u
XCLNB outn_b 0 cap_cmim w=18.2u l=18.2u

ADIN [pd_b clk pd_a clk] [pd_b_d clk_b_d pd_a_d clk_a_d] louvik_bridge_in
ASEQ [pd_b_d clk_b_d pd_a_d clk_a_d] [ready_b_d track_force_b_d bias_en_b_d clk_gated_b_d
+ ready_a_d track_force_a_d bias_en_a_d clk_gated_a_d] null wake_sequencer_pair
ADOUTA [ready_a_d track_force_a_d bias_en_a_d clk_gated_a_d] [ready_a_a track_force_a_a bias_en_a_a clk_gated_a_a] louvik_bridge_out
ADOUTB [ready_b_d track_force_b_d bias_en_b_d clk_gated_b_d] [ready_b_a track_force_b_a bias_en_b_a clk_gated_b_a] louvik_bridge_out
XDUTA inp_a inn_a outp_a outn_a ibias_a ready_a_a track_force_a_a bias_en_a_a clk_gated_a_a ready_a avdd_a dvdd_a 0 louvik_boundary
XDUTB inp_b inn_b outp_b outn_b ibias_b ready_b_a track_force_b_a bias_en_b_a clk_gated_b_a ready_b avdd_b dvdd_b 0 louvik_boundary

.control
set num_threads=1
save v(clk) v(pd_a) v(pd_b) v(ready_a) v(ready_b) v(outp_a) v(outn_a) v(outp_b) v(outn_b)
+ i(vavdda) i(vdvdda) i(vavddb) i(vdvddb)
tran 10n 907u 0 100n
let clk = v(clk)
let pd_a = v(pd_a)
let pd_b = v(pd_b)
let ready_a = v(ready_a)
let ready_b = v(ready_b)
let outp_a = v(outp_a)
let outn_a = v(outn_a)
let outp_b = v(outp_b)
let outn_b = v(outn_b)
let i_a = -i(vavdda) - i(vdvdda)
let i_b = -i(vavddb) - i(vdvddb)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk pd_a pd_b ready_a ready_b outp_a outn_a outp_b outn_b i_a i_b
.endc
.end
