Louvik model noise bench
.include circuits/louvik_analog.sp

* Supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vddd}
VBIAS vbias 0 {vdd}

* References from kit NMOS mirrors
IREFT vbias nref_t 1u
XMREFT1 nref_t nref_t 0 0 sg13_hv_nmos w=4u l=16u
XMREFT2 ibias_t nref_t 0 0 sg13_hv_nmos w=4u l=16u
IREFH vbias nref_h 1u
XMREFH1 nref_h nref_h 0 0 sg13_hv_nmos w=4u l=16u
XMREFH2 ibias_h nref_h 0 0 sg13_hv_nmos w=4u l=16u

* Forced-track controls through kit buffers
VLOW low_src 0 0
VHIGH high_src 0 {vddd}
XBLOW low low_src dvdd 0 sg13g2_buf_1
XBHIGH high high_src dvdd 0 sg13g2_buf_1

* Track copy, noisy source resistors
VINPT vin_pt 0 DC 0.9 AC 1
VINNT vin_nt 0 DC 0.9
RSPT vin_pt inp_t 1k
RSNT vin_nt inn_t 1k
XCLPT outp_t 0 cap_cmim w=18.2u l=18.2u
XCLNT outn_t 0 cap_cmim w=18.2u l=18.2u
XTRACK inp_t inn_t outp_t outn_t ibias_t low high high avdd dvdd 0 louvik_analog

* Hold copy, noiseless source resistors
VINPH vin_ph 0 DC 0.9 AC 1
VINNH vin_nh 0 DC 0.9
RSPH vin_ph inp_h 1k noisy=0
RSNH vin_nh inn_h 1k noisy=0
XCLPH outp_h 0 cap_cmim w=18.2u l=18.2u
XCLNH outn_h 0 cap_cmim w=18.2u l=18.2u
XHOLD inp_h inn_h outp_h outn_h ibias_h low high high avdd dvdd 0 louvik_analog

* Solver setting
* A 1 TOhm shunt on every node holds the clock driver's stack nodes, which
* sit between two off devices, for the operating point.
.option rshunt=1e12

.control
set num_threads=1

* Track noise on the sampled nodes
noise v(xtrack.xcore.sp, xtrack.xcore.sn) vinpt dec 20 100 10g
echo "track_v = $&onoise_total"
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata track_density.txt onoise_spectrum
destroy all

* Hold noise at the outputs
noise v(outp_h, outn_h) vinph dec 20 100 10g
echo "hold_v = $&onoise_total"
setplot noise1
wrdata hold_density.txt onoise_spectrum
.endc
.end
