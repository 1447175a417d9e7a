Louvik clock driver sampling edge bench
.include circuits/clock_driver.sp

* Supply and inputs
* The driver is clocked with forced track low and the enable high. CLKH has
* the 1 ns edges of a level shifter's output, rises into track at 200 ns
* and falls at 400 ns, which is the sampling edge.
VAVDD avdd 0 {vdd}
VCLKH clkh 0 PWL(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0)
VTFH tfh 0 0
VENH enh 0 {vdd}

* Loads
* Each phase carries the gate and wire capacitance that the extracted core
* puts on it, rounded up, with about 15 fF more on TRKY for the top cell's wire.
* KICK also drives the two kick capacitors.
CTRK trk 0 25f
CTRKE trke 0 25f
CTRKY trky 0 50f
CTRKB trkb 0 45f
CTRKBL trkbl 0 40f
CKICK kick 0 110f
CFRC frc 0 80f
CPARK park 0 185f
CPARKB parkb 0 5f

XDUT clkh tfh enh trk trke trky trkb trkbl kick frc park parkb avdd 0 clock_driver

* Levels as fractions of AVDD
BCLKH clkh_n 0 V=v(clkh)/v(avdd)
BTRKY trky_n 0 V=v(trky)/v(avdd)

.control
set num_threads=1
tran 0.02n 500n 0 0.02n
meas tran fall TRIG v(trky_n) VAL=0.9 FALL=1 TD=300n TARG v(trky_n) VAL=0.1 FALL=1 TD=300n
meas tran delay TRIG v(clkh_n) VAL=0.5 FALL=1 TD=300n TARG v(trky_n) VAL=0.5 FALL=1 TD=300n
let trky_fall_ns = fall * 1e9
let trky_delay_ns = delay * 1e9
print trky_fall_ns trky_delay_ns
.endc
.end
