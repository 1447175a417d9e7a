* Follower bias mirror
.subckt bias_mirror IBIAS VBP PARK PARKB AVDD VSS

* Bias diode
XD0 VBP VBP AVDD AVDD sg13_hv_pmos w=4u l=16u ng=1  $ 0.5 uA finger, same as the load fingers
XD1 VBP VBP AVDD AVDD sg13_hv_pmos w=4u l=16u ng=1  $ finger

* Reference switch
* It opens IBIAS in power-down, because the chip's reference may stay on then.
XSW IBIAS PARK VBP AVDD sg13_hv_pmos w=2u l=0.45u ng=1  $ Vsg above 1.8 V when on, drop under 10 mV at 1 uA

* Bias line decoupling
* The capacitor goes to AVDD so that VBP follows supply ripple and the load
* current does not.
XCD0 VBP AVDD cap_cmim w=12.86u l=12.86u  $ 0.5 pF in two units keeps this block's bias-line noise near 0.05e-9 V2 per output
XCD1 VBP AVDD cap_cmim w=12.86u l=12.86u  $ unit

* Power-down parking
XPV VBP PARKB AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ pulls VBP to AVDD, loads and diode off
XPI IBIAS PARK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ keeps a DC path on the opened pin
.ends bias_mirror
