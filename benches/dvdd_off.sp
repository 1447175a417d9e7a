Louvik logic-supply-off bench
.include circuits/louvik.sp
.model wake_sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"])

* Supplies
* AVDD ramps up over the first 2 us and stays up. DVDD stays at 0 V until
* 10 us, comes up, falls at 37 us while READY is high, and comes up again
* at 50 us.
VAVDD avdd 0 PWL(0 0 2u {vdd})
VDVDD dvdd 0 PWL(0 0 10u 0 12u {vddd} 37u {vddd} 39u 0 50u 0 52u {vddd})
VBIAS vbias 0 PWL(0 0 2u {vdd})

* Reference from a kit NMOS mirror, on for the whole run
IREF vbias nref PWL(0 0 2u 1u)
XMREF1 nref nref 0 0 sg13_hv_nmos w=4u l=16u
XMREF2 ibias nref 0 0 sg13_hv_nmos w=4u l=16u

* Input at +1 V differential
VINP vin_p 0 PWL(0 0 2u 1.4)
VINN vin_n 0 PWL(0 0 2u 0.4)
RSP vin_p inp 1k
RSN vin_n inn 1k

* Clock and power-down through kit buffers on DVDD
* The chip's logic drives PD and CLK from DVDD, so both fall with it. The
* clock runs at 4 MHz so that two wake-ups fit in the run, only while DVDD is
* up, and starts and stops in its low phase. Each release lies mid-way
* through a low phase, so READY comes on the 65th edge.
VCLKP clk_pulse 0 PULSE(0 1 0 2n 2n 123n 250n)
VCLKE clk_enable 0 PWL(0 0 14.1875u 0 14.1885u {vddd} 36.1875u {vddd} 36.1885u 0
+ 54.1875u 0 54.1885u {vddd})
BCLK clk_src 0 V=v(clk_pulse)*v(clk_enable)
VPD pd_src 0 PWL(0 {vddd} 16.1875u {vddd} 16.1895u 0 45u 0 45.002u {vddd} 56.1875u {vddd} 56.1895u 0)
XBCLK clk clk_src dvdd 0 sg13g2_buf_1
XBPD pd pd_src dvdd 0 sg13g2_buf_1

* SAR input load
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

XDUT inp inn outp outn ibias clk pd ready avdd dvdd 0 louvik

.control
set num_threads=1
save v(avdd) v(dvdd) v(clk) v(pd) v(ready) i(vavdd) i(vdvdd)
+ v(xdut.xbnd.xana.enh) v(xdut.xbnd.xana.tfh) v(xdut.xbnd.xana.clkh) v(xdut.xbnd.xana.lost)
tran 2n 76u 0 20n
let avdd = v(avdd)
let dvdd = v(dvdd)
let clk = v(clk)
let pd = v(pd)
let ready = v(ready)
let enh = v(xdut.xbnd.xana.enh)
let tfh = v(xdut.xbnd.xana.tfh)
let clkh = v(xdut.xbnd.xana.clkh)
let lost = v(xdut.xbnd.xana.lost)
let i_avdd = -i(vavdd)
let i_dvdd = -i(vdvdd)
set wr_singlescale
set wr_vecnames
wrdata wave.txt avdd dvdd clk pd ready enh tfh clkh lost i_avdd i_dvdd
.endc
.end
