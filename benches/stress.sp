Louvik stress bench
.include circuits/louvik_analog.sp

* Supplies
* Both supplies ramp up together from 0 V, with the inputs, so the run starts
* from an operating point with every node at 0 V. The figures are taken from 5 us on, once the
* supplies have settled. The two supply orders are run with the crossings.
VAVDD avdd 0 PWL(0 0 2u {vdd})
VDVDD dvdd 0 PWL(0 0 2u {vddd})
VBENCH vbench 0 PWL(0 0 2u {vddd})
VBIAS vbias 0 PWL(0 0 2u {vdd})

* Reference from a kit NMOS mirror, on for the whole run
IREF vbias nref PWL(0 0 2u 1u)
XMREF1 nref nref 0 0 sg13_hv_nmos w=4u l=16u
XMREF2 ibias nref 0 0 sg13_hv_nmos w=4u l=16u

* Inputs at the top and the bottom of the range
* Each side at 1.4 V lifts the boosted nodes highest.
VINP vin_p 0 PWL(0 0 2u 1.4)
VINN vin_n 0 PWL(0 0 2u 0.4)
RSP vin_p inp 1k
RSN vin_n inn 1k

* Sequencer outputs through kit buffers
* The deck drives CLKD, BIAS_END and TRACK_FORCED as the wake-up sequencer
* would, which keeps the run short. Wake-up raises BIAS_EN and TRACK_FORCE on
* a rising clock edge (10 us, 80 us) and TRACK_FORCE falls two periods or one
* later, on a rising edge. PD rises once in track (62 us) and once in hold
* (107 us). Its reset drops BIAS_EN at once, and the kit's latch-based clock
* gate stops CLK at its next falling edge.
VCLK clk_src 0 PWL(0 0 10u 0 10.002u {vddd} 15u {vddd} 15.002u 0 20u 0 20.002u {vddd} 25u {vddd}
+ 25.002u 0 30u 0 30.002u {vddd} 35u {vddd} 35.002u 0 40u 0 40.002u {vddd} 45u {vddd} 45.002u 0
+ 50u 0 50.002u {vddd} 55u {vddd} 55.002u 0 60u 0 60.002u {vddd} 65u {vddd} 65.002u 0
+ 80u 0 80.002u {vddd} 85u {vddd} 85.002u 0 90u 0 90.002u {vddd} 95u {vddd} 95.002u 0
+ 100u 0 100.002u {vddd} 105u {vddd} 105.002u 0)
VEN en_src 0 PWL(0 0 10.001u 0 10.003u {vddd} 62u {vddd} 62.002u 0
+ 80.001u 0 80.003u {vddd} 107u {vddd} 107.002u 0)
VTF tf_src 0 PWL(0 0 10.001u 0 10.003u {vddd} 30.001u {vddd} 30.003u 0
+ 80.001u 0 80.003u {vddd} 90.001u {vddd} 90.003u 0)
XBCLK clkd clk_src vbench 0 sg13g2_buf_1
XBEN bias_end en_src vbench 0 sg13g2_buf_1
XBTF track_forced tf_src vbench 0 sg13g2_buf_1

* SAR input load
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

XDUT inp inn outp outn ibias clkd bias_end track_forced avdd dvdd 0 louvik_analog

* Solver settings
* With the defaults ngspice stops on "timestep too small" at some edges of this
* long run, at a different edge for each corner. A tighter truncation tolerance
* with stricter pivoting carries it through.
.option trtol=1 pivrel=1e-2 pivtol=1e-11

.control
set num_threads=1

* Every net of the kit devices under XDUT, which the post script checks
save v(avdd) v(bias_end) v(clkd) v(dvdd) v(ibias) v(inn) v(inp) v(outn) v(outp) v(track_forced)
+ v(xdut.clkh) v(xdut.clkhb) v(xdut.enh) v(xdut.enhb) v(xdut.frc) v(xdut.kick) v(xdut.lost)
+ v(xdut.park) v(xdut.parkb) v(xdut.tfh) v(xdut.tfhb) v(xdut.trk) v(xdut.trkb) v(xdut.trkbl)
+ v(xdut.trke) v(xdut.trky) v(xdut.xcore.sn) v(xdut.xcore.sp) v(xdut.xcore.vbp) v(xdut.xdet.ng)
+ v(xdut.xdet.pg) v(xdut.xdet.rs) v(xdut.xdet.rs1) v(xdut.xdet.rs2) v(xdut.xdet.rs3)
+ v(xdut.xdet.rs4) v(xdut.xdet.rs5) v(xdut.xdet.rs6) v(xdut.xdet.rs7) v(xdut.xdet.rs8)
+ v(xdut.xdet.rs9) v(xdut.xdet.sense) v(xdut.xdet.senseb) v(xdut.xdrv.frcn) v(xdut.xdrv.holdd)
+ v(xdut.xdrv.holdn) v(xdut.xdrv.kcka) v(xdut.xdrv.kckb) v(xdut.xdrv.na1) v(xdut.xdrv.na2)
+ v(xdut.xdrv.nds) v(xdut.xdrv.nf1) v(xdut.xdrv.nh1) v(xdut.xdrv.nh2) v(xdut.xdrv.nk1)
+ v(xdut.xdrv.nl1) v(xdut.xdrv.nt1) v(xdut.xdrv.ny1) v(xdut.xdrv.tfb) v(xdut.xdrv.trkn)
+ v(xdut.xlsclk.inb) v(xdut.xlsclk.set) v(xdut.xlsclk.setb) v(xdut.xlsen.inb) v(xdut.xlsen.set)
+ v(xdut.xlsen.setb) v(xdut.xlstf.inb) v(xdut.xlstf.set) v(xdut.xlstf.setb) v(xdut.xcore.xswn.block)
+ v(xdut.xcore.xswn_block) v(xdut.xcore.xswn.bot) v(xdut.xcore.xswn_bot) v(xdut.xcore.xswn.chg)
+ v(xdut.xcore.xswn_chg) v(xdut.xcore.xswn.gate) v(xdut.xcore.xswn_gate) v(xdut.xcore.xswn.nc1)
+ v(xdut.xcore.xswn_nc1) v(xdut.xcore.xswn.ng1) v(xdut.xcore.xswn_ng1) v(xdut.xcore.xswn.nk1)
+ v(xdut.xcore.xswn_nk1) v(xdut.xcore.xswn.np1) v(xdut.xcore.xswn_np1) v(xdut.xcore.xswn.pass)
+ v(xdut.xcore.xswn_pass) v(xdut.xcore.xswn.top) v(xdut.xcore.xswn_top) v(xdut.xcore.xswp.block)
+ v(xdut.xcore.xswp_block) v(xdut.xcore.xswp.bot) v(xdut.xcore.xswp_bot) v(xdut.xcore.xswp.chg)
+ v(xdut.xcore.xswp_chg) v(xdut.xcore.xswp.gate) v(xdut.xcore.xswp_gate) v(xdut.xcore.xswp.nc1)
+ v(xdut.xcore.xswp_nc1) v(xdut.xcore.xswp.ng1) v(xdut.xcore.xswp_ng1) v(xdut.xcore.xswp.nk1)
+ v(xdut.xcore.xswp_nk1) v(xdut.xcore.xswp.np1) v(xdut.xcore.xswp_np1) v(xdut.xcore.xswp.pass)
+ v(xdut.xcore.xswp_pass) v(xdut.xcore.xswp.top) v(xdut.xcore.xswp_top)
+ i(vinp) i(vinn)

tran 10n 112u 0 5n
set wr_singlescale
set wr_vecnames
wrdata wave.txt all
.endc
.end
