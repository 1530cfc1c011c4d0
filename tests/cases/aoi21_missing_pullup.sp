* Test input for tests/unit/test_switch.py, written for that test; not a kit netlist.
* Deliberately wrong: a static CMOS AOI21 without the pull-up pMOS of A1, so the
* output floats at A1=0 A2=1 B=0.
.subckt AOI21nopullup_ASAP7_75t_R VSS VDD A2 A1 B Y
M0 nstack A2 VSS VSS nmos_rvt w=81e-9 l=20e-9 nfin=3
M1 Y A1 nstack VSS nmos_rvt w=81e-9 l=20e-9 nfin=3
M2 VSS B Y VSS nmos_rvt w=54e-9 l=20e-9 nfin=2
M3 VDD A2 pshared VDD pmos_rvt w=81e-9 l=20e-9 nfin=3
M5 Y B pshared VDD pmos_rvt w=81e-9 l=20e-9 nfin=3
.ends
