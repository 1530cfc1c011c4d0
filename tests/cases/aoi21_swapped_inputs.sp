* Test input for tests/unit/test_switch.py, written for that test; not a kit netlist.
* Deliberately wrong: a static CMOS AOI21 with the gates of A1 and B swapped,
* so it computes !((B A2) + A1) instead of !((A1 A2) + B).
.subckt AOI21swapped_ASAP7_75t_R VSS VDD A2 A1 B Y
M0 nstack B VSS VSS nmos_rvt w=81e-9 l=20e-9 nfin=3
M1 Y A2 nstack VSS nmos_rvt w=81e-9 l=20e-9 nfin=3
M2 VSS A1 Y VSS nmos_rvt w=54e-9 l=20e-9 nfin=2
M3 VDD A2 pshared VDD pmos_rvt w=81e-9 l=20e-9 nfin=3
M4 pshared B VDD VDD pmos_rvt w=81e-9 l=20e-9 nfin=3
M5 Y A1 pshared VDD pmos_rvt w=81e-9 l=20e-9 nfin=3
.ends
