* stand-in of ccpair_n for tests/test_measure_ccpair.py (written for that test, not generated): device A's
* VCCS reversed (gm -5 mS: the current leaves the drain as the gate rises), otherwise standin_n.spice
.subckt ccpair_n OUTP OUTN S VSS
GA S OUTP OUTN S 5m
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
