# Matched device pairs, read from each cell's netlist in the kit, for the pair
# detection test. A pair lists the polarity, the device that the first state
# selects and the device that the second state selects.

[AOI21xp5_ASAP7_75t_SL]
pin = "B"
first = {A1 = 1, A2 = 0}
second = {A1 = 0, A2 = 1}
# pMOS M3 (gate A2) and pMOS M4 (gate A1) in parallel, in series with pMOS M5 (gate B)
pair = ["p", "M3", "M4"]

[OAI22xp5_ASAP7_75t_R]
pin = "A1"
first = {A2 = 0, B1 = 1, B2 = 0}
second = {A2 = 0, B1 = 0, B2 = 1}
# nMOS M3 (gate B1) and nMOS M2 (gate B2) in parallel, in series with nMOS M0 (gate A1)
pair = ["n", "M3", "M2"]

[MAJIxp5_ASAP7_75t_SL]
pin = "A"
first = {B = 1, C = 0}
second = {B = 0, C = 1}
# nMOS M0 (B) against M1 (C) under nMOS M4 (A), and pMOS M6 (C) against M5 (B) over pMOS M9 (A)
none = "the two states swap an nMOS and a pMOS pair at once"

[AOI21xp5_ASAP7_75t_R]
pin = "B"
first = {A1 = 0, A2 = 0}
second = {A1 = 0, A2 = 0}
none = "the two states select the same devices"
