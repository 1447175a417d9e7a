Louvik level shifter delay and power-up bench
.include circuits/level_shifter.sp

* Delay copy
* IN has the edges of a kit buffer on DVDD and LOST is low. OUT drives the
* clock driver's clock input and about 30 fF of wire.
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vddd}
VIN in 0 PWL(0 0 1u 0 1.0005u {vddd} 2u {vddd} 2.0005u 0)
VLOST lost 0 0
COUT out 0 35f
COUTB outb 0 5f
XEDGE in out outb lost dvdd avdd 0 level_shifter

* Power-up copies
* AVDD ramps over 1 us and over 20 us with DVDD, IN and LOST at 0 V, so the
* latch wakes on its own skew alone.
VRAMPF avdd_f 0 PWL(0 0 1u {vdd})
VRAMPS avdd_s 0 PWL(0 0 20u {vdd})
COUTF out_f 0 35f
COUTS out_s 0 35f
XFAST 0 out_f outb_f 0 0 avdd_f 0 level_shifter
XSLOW 0 out_s outb_s 0 0 avdd_s 0 level_shifter

* Levels as fractions of their supplies
BIN in_n 0 V=v(in)/v(dvdd)
BOUT out_n 0 V=v(out)/v(avdd)

.control
set num_threads=1
tran 0.1n 30u 0 5n
meas tran rise TRIG v(in_n) VAL=0.5 RISE=1 TARG v(out_n) VAL=0.5 RISE=1
meas tran fall TRIG v(in_n) VAL=0.5 FALL=1 TARG v(out_n) VAL=0.5 FALL=1
meas tran high_f MAX v(out_f) FROM=1u TO=30u
meas tran high_s MAX v(out_s) FROM=20u TO=30u
let delay_ns = max(rise, fall) * 1e9
let powerup_out_mv = max(high_f, high_s) * 1e3
print delay_ns powerup_out_mv
.endc
.end
