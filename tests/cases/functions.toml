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
