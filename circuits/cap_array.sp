* Sampling and load capacitors
* The sampled and output nets are placed on the top plates (PLUS). The
* bottom plate faces the substrate and carries its parasitic, so it is tied
* to VSS, where that parasitic does nothing and shields the signal from
* substrate noise.
.subckt cap_array SP SN OP ON VSS

* Sampling capacitor, positive side
XCSP0 SP VSS cap_cmim w=12.86u l=12.86u  $ 250 fF unit at cap_typ, 7 units give 1.75 pF
XCSP1 SP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCSP2 SP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCSP3 SP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCSP4 SP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCSP5 SP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCSP6 SP VSS cap_cmim w=12.86u l=12.86u  $ unit

* Sampling capacitor, negative side
XCSN0 SN VSS cap_cmim w=12.86u l=12.86u  $ unit
XCSN1 SN VSS cap_cmim w=12.86u l=12.86u  $ unit
XCSN2 SN VSS cap_cmim w=12.86u l=12.86u  $ unit
XCSN3 SN VSS cap_cmim w=12.86u l=12.86u  $ unit
XCSN4 SN VSS cap_cmim w=12.86u l=12.86u  $ unit
XCSN5 SN VSS cap_cmim w=12.86u l=12.86u  $ unit
XCSN6 SN VSS cap_cmim w=12.86u l=12.86u  $ unit

* Load capacitor, positive side
XCLP00 OP VSS cap_cmim w=12.86u l=12.86u  $ 14 units give 3.5 pF
XCLP01 OP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLP02 OP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLP03 OP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLP04 OP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLP05 OP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLP06 OP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLP07 OP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLP08 OP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLP09 OP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLP10 OP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLP11 OP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLP12 OP VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLP13 OP VSS cap_cmim w=12.86u l=12.86u  $ unit

* Load capacitor, negative side
XCLN00 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN01 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN02 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN03 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN04 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN05 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN06 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN07 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN08 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN09 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN10 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN11 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN12 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
XCLN13 ON VSS cap_cmim w=12.86u l=12.86u  $ unit
.ends cap_array
