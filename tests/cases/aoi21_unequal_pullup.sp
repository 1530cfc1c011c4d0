* Test input for tests/unit/test_ring.py, written for that test; not a kit netlist.
* Deliberately unmatched: a static CMOS AOI21 whose pMOS of A1 has 2 fins
* against 3 for the pMOS of A2, so its ring pair states select unequal devices.
.subckt AOI21unequal_ASAP7_75t_R VSS VDD A2 A1 B Y
M0 nstack A2 VSS VSS nmos_rvt w=81e-9 l=20e-9 nfin=3
M1 Y A1 nstack VSS nmos_rvt w=81e-9 l=20e-9 nfin=3
M2 VSS B Y VSS nmos_rvt w=54e-9 l=20e-9 nfin=2
M3 VDD A2 pshared VDD pmos_rvt w=81e-9 l=20e-9 nfin=3
M4 pshared A1 VDD VDD pmos_rvt w=54e-9 l=20e-9 nfin=2
M5 Y B pshared VDD pmos_rvt w=81e-9 l=20e-9 nfin=3
.ends
