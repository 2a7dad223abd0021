* stand-in of ccpair_n for tests/test_measure_ccpair.py (written for that test, not generated): ideal
* elements of known value, device A (drain OUTP, gate OUTN) unlike device B (drain OUTN, gate OUTP)
*   A: gm 5 mS (VCCS OUTP->S, controlled by V(OUTN,S)), gds 0.25 mS (4 kohm OUTP-S),
*      Cgs 20 fF (OUTN-S), Cgd 3 fF (OUTN-OUTP), Cdb 7 fF (OUTP-VSS)
*   B: gm 4 mS, gds 0.2 mS (5 kohm OUTN-S), Cgs 16 fF (OUTP-S), Cgd 2 fF (OUTP-OUTN), Cdb 5 fF (OUTN-VSS)
.subckt ccpair_n OUTP OUTN S VSS
GA OUTP S OUTN S 5m
RA OUTP S 4k
CgsA OUTN S 20f
CgdA OUTN OUTP 3f
CdbA OUTP VSS 7f
GB OUTN S OUTP S 4m
RB OUTN S 5k
CgsB OUTP S 16f
CgdB OUTP OUTN 2f
CdbB OUTN VSS 5f
.ends
