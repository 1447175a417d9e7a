* Small core for the model's capacitance reader
.subckt louvik_core INP INN OUTP OUTN IBIAS TRK TRKE TRKY TRKB TRKBL KICK FRC PARK PARKB AVDD VSS
X0 sp VSS cap_cmim w=10u l=10u
X1 sp VSS cap_cmim w=10u l=10u
X2 OUTP VSS cap_cmim w=20u l=10u
X3 OUTP sp VSS OUTP sg13_hv_pmos w=5u l=0.7u
C0 sp AVDD 100f
C1 sp OUTP 40f
C2 OUTP VSS 10f
.ends
