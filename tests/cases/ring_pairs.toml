# Pairs of the ring study, written by reading the kit's netlists, not
# generated: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, asap7sc7p5t_28_L.sp
# and asap7sc7p5t_28_SL.sp. Each gate, drain and source node was followed
# through the cell's parasitic networks (PM_CELL%NET) to its port or internal
# net. For each cell: the switching pin and the two pair states of
# config/library.toml, then per polarity the device that only the first state
# puts on a conducting path from the rail to Y and the device that only the
# second state does. A polarity that both states drive through the same
# devices is left out. The three flavours of a kind share their device names,
# nets and fin counts; only the models differ (nmos_rvt, nmos_lvt, nmos_slvt
# and the pMOS models likewise).

# OAI22xp5: nMOS M0 (A1) and M1 (A2) in parallel from Y to noxref_8, over M2
# (B2) and M3 (B1) in parallel to VSS; pMOS M4 (A1) and M5 (A2) in series
# from VDD to Y, beside M7 (B1) and M6 (B2) in series. Every device has 3
# fins. With A2 low the rising edge runs through M4 and M5 in both states,
# and the falling edge through M0 and M3 or M0 and M2.
[OAI22xp5_ASAP7_75t_R]
pin = "A1"
first = {A2 = 0, B1 = 1, B2 = 0}
second = {A2 = 0, B1 = 0, B2 = 1}
nmos = ["M3", "M2"]

[OAI22xp5_ASAP7_75t_L]
pin = "A1"
first = {A2 = 0, B1 = 1, B2 = 0}
second = {A2 = 0, B1 = 0, B2 = 1}
nmos = ["M3", "M2"]

[OAI22xp5_ASAP7_75t_SL]
pin = "A1"
first = {A2 = 0, B1 = 1, B2 = 0}
second = {A2 = 0, B1 = 0, B2 = 1}
nmos = ["M3", "M2"]

# AOI21xp5: nMOS M1 (A1) and M0 (A2) in series from Y to VSS, beside M2 (B,
# 2 fins); pMOS M3 (A2) and M4 (A1) in parallel from VDD to noxref_6, then M5
# (B) to Y. Every device but M2 has 3 fins. The falling edge runs through M2
# alone in both states, and the rising edge through M3 and M5 or M4 and M5.
[AOI21xp5_ASAP7_75t_R]
pin = "B"
first = {A1 = 1, A2 = 0}
second = {A1 = 0, A2 = 1}
pmos = ["M3", "M4"]

[AOI21xp5_ASAP7_75t_L]
pin = "B"
first = {A1 = 1, A2 = 0}
second = {A1 = 0, A2 = 1}
pmos = ["M3", "M4"]

[AOI21xp5_ASAP7_75t_SL]
pin = "B"
first = {A1 = 1, A2 = 0}
second = {A1 = 0, A2 = 1}
pmos = ["M3", "M4"]

# MAJIxp5: nMOS M0 (B) and M1 (C) in parallel from VSS to net 6, then M4 (A)
# to Y, beside M2 (C) and M3 (B) in series; pMOS M5 (B) and M6 (C) in
# parallel from VDD to net 7, then M9 (A) to Y, beside M7 (C) and M8 (B) in
# series. Every device has 3 fins. The falling edge runs through M0 and M4 or
# M1 and M4, and the rising edge through M6 and M9 or M5 and M9, so the
# states swap one device of each polarity at once.
[MAJIxp5_ASAP7_75t_R]
pin = "A"
first = {B = 1, C = 0}
second = {B = 0, C = 1}
nmos = ["M0", "M1"]
pmos = ["M6", "M5"]

[MAJIxp5_ASAP7_75t_L]
pin = "A"
first = {B = 1, C = 0}
second = {B = 0, C = 1}
nmos = ["M0", "M1"]
pmos = ["M6", "M5"]

[MAJIxp5_ASAP7_75t_SL]
pin = "A"
first = {B = 1, C = 0}
second = {B = 0, C = 1}
nmos = ["M0", "M1"]
pmos = ["M6", "M5"]
