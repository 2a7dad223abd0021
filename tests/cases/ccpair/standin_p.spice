* stand-in of ccpair_p for tests/test_measure_ccpair.py (written for that test, not generated): ideal
* elements of known value; the drain currents leave the drains, as a PMOS's do
*   A: gm 6 mS (VCCS VDD->OUTP, controlled by V(VDD,OUTN)), gds 0.3 mS (R VDD-OUTP, 1/0.3 mS),
*      Cgs 30 fF (OUTN-VDD), Cgd 4 fF (OUTN-OUTP), Cdb 9 fF (OUTP-VDD)
*   B: gm 5 mS, gds 0.25 mS (4 kohm OUTN-VDD), Cgs 25 fF (OUTP-VDD), Cgd 3 fF (OUTP-OUTN), Cdb 8 fF (OUTN-VDD)
*   and 1 fF from each output to the bench's ground (node 0, no port of the cell)
.subckt ccpair_p OUTP OUTN VDD
GA VDD OUTP VDD OUTN 6m
RA VDD OUTP {1/0.3m}
CgsA OUTN VDD 30f
CgdA OUTN OUTP 4f
CdbA OUTP VDD 9f
GB VDD OUTN VDD OUTP 5m
RB VDD OUTN 4k
CgsB OUTP VDD 25f
CgdB OUTP OUTN 3f
CdbB OUTN VDD 8f
C0P OUTP 0 1f
C0N OUTN 0 1f
.ends
