# Two-input functions and the arcs that boolean evaluation must give (written for the arc tests).

[nand2]
inputs = ["A", "B"]
function = "!(A&B)"
# pin -> [timing_sense, side states that sensitise it]
arcs = { A = ["negative_unate", [[["B", 1]]]], B = ["negative_unate", [[["A", 1]]]] }

[xor2]
inputs = ["A", "B"]
function = "A^B"
arcs = { A = ["non_unate", [[["B", 0]], [["B", 1]]]], B = ["non_unate", [[["A", 0]], [["A", 1]]]] }

[and_or]
inputs = ["A", "B"]
function = "(A B) + B'"
# A matters only when B = 1; B only when A = 0, where the output is !B (at A = 1 it is 1)
arcs = { A = ["positive_unate", [[["B", 1]]]], B = ["negative_unate", [[["A", 0]]]] }

# The brief's multi-input cells (functions as in kit/cells.toml); the side states below are read off each
# function's truth table, written here independently of the code under test.
[nor3]
inputs = ["A", "B", "C"]
function = "(!A&!B&!C)"
# each input matters only while the other two are low
arcs = { A = ["negative_unate", [[["B", 0], ["C", 0]]]], B = ["negative_unate", [[["A", 0], ["C", 0]]]], C = ["negative_unate", [[["A", 0], ["B", 0]]]] }

[a2bb2oi]
inputs = ["A1_N", "A2_N", "B1", "B2"]
function = "((A1_N|A2_N)&!(B1&B2))"
# A1_N: A2_N = 0 and not both B high (three states); B1: B2 = 1 and A1_N | A2_N (three states)
arcs = { A1_N = ["positive_unate", [[["A2_N", 0], ["B1", 0], ["B2", 0]], [["A2_N", 0], ["B1", 0], ["B2", 1]], [["A2_N", 0], ["B1", 1], ["B2", 0]]]], A2_N = ["positive_unate", [[["A1_N", 0], ["B1", 0], ["B2", 0]], [["A1_N", 0], ["B1", 0], ["B2", 1]], [["A1_N", 0], ["B1", 1], ["B2", 0]]]], B1 = ["negative_unate", [[["A1_N", 0], ["A2_N", 1], ["B2", 1]], [["A1_N", 1], ["A2_N", 0], ["B2", 1]], [["A1_N", 1], ["A2_N", 1], ["B2", 1]]]], B2 = ["negative_unate", [[["A1_N", 0], ["A2_N", 1], ["B1", 1]], [["A1_N", 1], ["A2_N", 0], ["B1", 1]], [["A1_N", 1], ["A2_N", 1], ["B1", 1]]]] }

[mux2i]
inputs = ["A0", "A1", "S"]
function = "((!A0&!S)|(!A1&S))"
# A0 while S = 0 (A1 either); A1 while S = 1; S only while A0 and A1 differ, with either sense
arcs = { A0 = ["negative_unate", [[["A1", 0], ["S", 0]], [["A1", 1], ["S", 0]]]], A1 = ["negative_unate", [[["A0", 0], ["S", 1]], [["A0", 1], ["S", 1]]]], S = ["non_unate", [[["A0", 0], ["A1", 1]], [["A0", 1], ["A1", 0]]]] }
