Louvik noise bench
.include circuits/louvik_analog.sp

* Supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vddd}
VBIAS vbias 0 {vdd}

* Three copies
* XTRACK has noisy source resistors and gives the noise frozen on the
* sampled nodes. XHOLD has noiseless ones and gives the follower's noise at
* the outputs. XCLOCKED runs the clock for the gate coupling k.

* References from kit NMOS mirrors
IREFT vbias nref_t 1u
XMREFT1 nref_t nref_t 0 0 sg13_hv_nmos w=4u l=16u
XMREFT2 ibias_t nref_t 0 0 sg13_hv_nmos w=4u l=16u
IREFH vbias nref_h 1u
XMREFH1 nref_h nref_h 0 0 sg13_hv_nmos w=4u l=16u
XMREFH2 ibias_h nref_h 0 0 sg13_hv_nmos w=4u l=16u
IREFC vbias nref_c 1u
XMREFC1 nref_c nref_c 0 0 sg13_hv_nmos w=4u l=16u
XMREFC2 ibias_c nref_c 0 0 sg13_hv_nmos w=4u l=16u

* Forced-track controls through kit buffers
VLOW low_src 0 0
VHIGH high_src 0 {vddd}
XBLOW low low_src dvdd 0 sg13g2_buf_1
XBHIGH high high_src dvdd 0 sg13g2_buf_1

* Track noise copy
VINPT vin_pt 0 DC 0.9 AC 1
VINNT vin_nt 0 DC 0.9
RSPT vin_pt inp_t 1k
RSNT vin_nt inn_t 1k
XCLPT outp_t 0 cap_cmim w=18.2u l=18.2u
XCLNT outn_t 0 cap_cmim w=18.2u l=18.2u
XTRACK inp_t inn_t outp_t outn_t ibias_t low high high avdd dvdd 0 louvik_analog

* Hold noise copy
VINPH vin_ph 0 DC 0.9 AC 1
VINNH vin_nh 0 DC 0.9
RSPH vin_ph inp_h 1k noisy=0
RSNH vin_nh inn_h 1k noisy=0
XCLPH outp_h 0 cap_cmim w=18.2u l=18.2u
XCLNH outn_h 0 cap_cmim w=18.2u l=18.2u
XHOLD inp_h inn_h outp_h outn_h ibias_h low high high avdd dvdd 0 louvik_analog

* Clocked copy for the gate coupling
* It starts in forced track, because a held or boosted node has no DC path
* for the operating point, and leaves it at 2 us. A 1 V differential step
* 100 ns before the falling edge at 20 us leaves the outputs slewing in hold
* while the sampled nodes float. The first reading waits 100 ns for the
* switch to open.
VCLKC clk_c_src 0 PULSE(0 {vddd} 5u 2n 2n 4.998u 10u)
XBCLKC clk_c clk_c_src dvdd 0 sg13g2_buf_1
VTFC tf_c_src 0 PWL(0 {vddd} 2u {vddd} 2.002u 0)
XBTFC tf_c tf_c_src dvdd 0 sg13g2_buf_1
VDC vd_c 0 PWL(0 0 19.9u 0 19.901u 1)
BINPC vin_pc 0 V=0.9+0.5*v(vd_c)
BINNC vin_nc 0 V=0.9-0.5*v(vd_c)
RSPC vin_pc inp_c 1k
RSNC vin_nc inn_c 1k
XCLPC outp_c 0 cap_cmim w=18.2u l=18.2u
XCLNC outn_c 0 cap_cmim w=18.2u l=18.2u
XCLOCKED inp_c inn_c outp_c outn_c ibias_c clk_c high tf_c avdd dvdd 0 louvik_analog

* Solver setting
* At -40 C the stack nodes of the clock driver that sit between two off
* devices are held by leakage alone, and the operating point failed. A 1 TOhm
* shunt on every node holds them; its noise lies below 1 Hz on these nodes.
* The clocked copy also needs the stress bench's looser truncation to leave
* forced track at 2 us. The stress bench's pivoting (pivrel=1e-2) is left out,
* because with the bottom-plate ground on TRKB the operating point failed with
* it at -40 C (slow, fast_cold, slow_small_passives) and solved without it.
.option rshunt=1e12 trtol=1

.control
set num_threads=1

* Track noise on the sampled nodes
noise v(xtrack.xcore.sp, xtrack.xcore.sn) vinpt dec 20 100 10g
set track_v = "$&onoise_total"
destroy all

* Hold noise at the outputs
noise v(outp_h, outn_h) vinph dec 20 100 10g
set hold_v = "$&onoise_total"
destroy all

* Gate coupling after the hold edge
tran 10n 24.1u 0 20n
let gate = v(xclocked.xcore.sp) - v(xclocked.xcore.sn)
let output = v(outp_c) - v(outn_c)
meas tran g0 find gate at=20.1u
meas tran g1 find gate at=24u
meas tran o0 find output at=20.1u
meas tran o1 find output at=24u
let k = (g1 - g0)/(o1 - o0)
let scale = 1/(1 - k)
let track = $track_v*scale*1e6
let hold = $hold_v*scale*1e6
let total = sqrt(track^2 + hold^2)
echo "gate_coupling = $&k"
let step = (o1 - o0)*1000
echo "output_step_mv = $&step"
echo "track_uvrms = $&track"
echo "hold_uvrms = $&hold"
echo "total_uvrms = $&total"
.endc
.end
