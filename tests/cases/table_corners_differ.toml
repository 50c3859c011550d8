# A 3 x 3 table whose corners all differ, with uneven axes, for the interpolation tests.
# Rows follow index_1 (slew, ns), columns index_2 (load, pF); values in ns.
index_1 = [0.01, 0.05, 0.2]
index_2 = [0.001, 0.004, 0.02]
values = [[0.010, 0.020, 0.070],
          [0.030, 0.045, 0.100],
          [0.060, 0.090, 0.190]]
