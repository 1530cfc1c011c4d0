# Side states written from each function, for the enumeration test.
# Each entry: pin, sense, side levels of the other inputs.

[INVx2]
function = "!A"
states = [["A", "negative_unate", {}]]

[NAND2xp5]
function = "!(A B)"
states = [
  ["A", "negative_unate", {B = 1}],
  ["B", "negative_unate", {A = 1}],
]

[AOI21xp5]
function = "!((A1 A2) + B)"
states = [
  ["A1", "negative_unate", {A2 = 1, B = 0}],
  ["A2", "negative_unate", {A1 = 1, B = 0}],
  ["B", "negative_unate", {A1 = 0, A2 = 0}],
  ["B", "negative_unate", {A1 = 0, A2 = 1}],
  ["B", "negative_unate", {A1 = 1, A2 = 0}],
]

[OAI22xp5]
function = "!((A1 + A2) (B1 + B2))"
states = [
  ["A1", "negative_unate", {A2 = 0, B1 = 0, B2 = 1}],
  ["A1", "negative_unate", {A2 = 0, B1 = 1, B2 = 0}],
  ["A1", "negative_unate", {A2 = 0, B1 = 1, B2 = 1}],
  ["A2", "negative_unate", {A1 = 0, B1 = 0, B2 = 1}],
  ["A2", "negative_unate", {A1 = 0, B1 = 1, B2 = 0}],
  ["A2", "negative_unate", {A1 = 0, B1 = 1, B2 = 1}],
  ["B1", "negative_unate", {A1 = 0, A2 = 1, B2 = 0}],
  ["B1", "negative_unate", {A1 = 1, A2 = 0, B2 = 0}],
  ["B1", "negative_unate", {A1 = 1, A2 = 1, B2 = 0}],
  ["B2", "negative_unate", {A1 = 0, A2 = 1, B1 = 0}],
  ["B2", "negative_unate", {A1 = 1, A2 = 0, B1 = 0}],
  ["B2", "negative_unate", {A1 = 1, A2 = 1, B1 = 0}],
]

[XNOR2xp5]
function = "!(A ^ B)"
states = [
  ["A", "negative_unate", {B = 0}],
  ["A", "positive_unate", {B = 1}],
  ["B", "negative_unate", {A = 0}],
  ["B", "positive_unate", {A = 1}],
]

[MAJIxp5]
function = "!((A B) + (B C) + (A C))"
states = [
  ["A", "negative_unate", {B = 0, C = 1}],
  ["A", "negative_unate", {B = 1, C = 0}],
  ["B", "negative_unate", {A = 0, C = 1}],
  ["B", "negative_unate", {A = 1, C = 0}],
  ["C", "negative_unate", {A = 0, B = 1}],
  ["C", "negative_unate", {A = 1, B = 0}],
]
