Louvik model clocked bench
.include circuits/louvik_analog.sp

* Supplies
* They ramp up from 0 V over the first 2 us, with the reference, because
* the operating point of the clocked circuit fails from a DC start.
VAVDD avdd 0 PWL(0 0 2u {vdd})
VDVDD dvdd 0 PWL(0 0 2u {vddd})
VBIAS vbias 0 PWL(0 0 2u {vdd})

* Reference from a kit NMOS mirror
IREF vbias nref PWL(0 0 2u 1u)
XMREF1 nref nref 0 0 sg13_hv_nmos w=4u l=16u
XMREF2 ibias nref 0 0 sg13_hv_nmos w=4u l=16u

* Differential input
* Nine DC levels from -1 to 1 V, each changed 2 us into hold and read at the
* second sampling edge after it, give the pedestal against input. The step
* to 0 V 100 ns before the edge at 205 us leaves the outputs slewing in hold
* for the gate coupling. The sine at 15/32 fs starts from 0 V at 212 us.
VDL vdl 0 PWL(0 0 17u 0 17.01u -1 37u -1 37.01u -0.75 57u -0.75 57.01u -0.5 77u -0.5
+ 77.01u -0.25 97u -0.25 97.01u 0 117u 0 117.01u 0.25 137u 0.25 137.01u 0.5 157u 0.5
+ 157.01u 0.75 177u 0.75 177.01u 1 204.9u 1 204.91u 0)
BVD vd 0 V=v(vdl)+(time>212u ? sin(2*pi*46875*(time-212u)) : 0)
BINP vin_p 0 V=0.9+0.5*v(vd)
BINN vin_n 0 V=0.9-0.5*v(vd)
RSP vin_p inp 1k
RSN vin_n inn 1k

* Clock, bias enable and forced track through kit buffers
* CLK stays low until 10 us, after the supplies are up. Forced track ends at
* 12 us, inside a track phase.
VCLK clk_src 0 PULSE(0 {vddd} 10u 2n 2n 4.998u 10u)
VEN en_src 0 PWL(0 0 2u {vddd})
VTF tf_src 0 PWL(0 0 2u {vddd} 12u {vddd} 12.002u 0)
XBCLK clk clk_src dvdd 0 sg13g2_buf_1
XBEN en en_src dvdd 0 sg13g2_buf_1
XBTF tf tf_src dvdd 0 sg13g2_buf_1

* SAR input load
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

XDUT inp inn outp outn ibias clk en tf avdd dvdd 0 louvik_analog

* Solver setting
* The forced-track exit needs the tighter truncation and pivoting of the
* stress bench. With Cs at a third of its size the run stopped at track
* entry with a 50 ns largest step, so the step is held to 20 ns.
.option trtol=1 pivrel=1e-2 pivtol=1e-11

.control
set num_threads=1
save v(clk) v(vd) v(outp) v(outn) v(xdut.xcore.sp) v(xdut.xcore.sn)
tran 10n 547u 0 20n
let clk = v(clk)
let vd = v(vd)
let output = v(outp) - v(outn)
let gate = v(xdut.xcore.sp) - v(xdut.xcore.sn)
set wr_singlescale
set wr_vecnames
wrdata clocked.txt clk vd output gate
.endc
.end
