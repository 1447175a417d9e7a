Louvik logic-supply detector bench
.include circuits/dvdd_detector.sp

* Supplies
* AVDD ramps over the first 2 us, so the reference starts as in the macro.
* DVDD comes up from 4 us and falls over 2 us from 20 us, as in the
* logic-supply-off bench.
VAVDD avdd 0 PWL(0 0 2u {vdd})
VDVDD dvdd 0 PWL(0 0 4u 0 6u {vddd} 20u {vddd} 22u 0)

* LOST drives the reset devices of three level shifters and its wire
CLOST lost 0 20f

XDUT dvdd lost avdd 0 dvdd_detector

* Levels as fractions of their supplies
BDVDD dvdd_n 0 V=v(dvdd)/{vddd}
BLOST lost_n 0 V=v(lost)/v(avdd)

.control
set num_threads=1
tran 2n 40u 0 5n
meas tran delay TRIG v(dvdd_n) VAL=0.5 FALL=1 TARG v(lost_n) VAL=0.5 RISE=1 TD=10u
meas tran low MAX v(lost) FROM=12u TO=20u
let lost_delay_us = delay * 1e6
let lost_up_mv = low * 1e3
print lost_delay_us lost_up_mv
.endc
.end
