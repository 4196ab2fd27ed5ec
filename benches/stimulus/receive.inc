* photocurrent of receive, written by meas/stimulus.py
* v(since) counts microseconds from the rise of CAL_DONE.
gpd vdda in table {v(since)*1e-6} =
+ (0.000000000e+00, 1.000000e-07)
+ (2.000000000e-06, 1.000000e-07)
+ (2.020000000e-06, 1.140000e-07)
+ (3.000000000e-06, 1.140000e-07)
+ (3.020000000e-06, 1.000000e-07)
+ (4.000000000e-06, 1.000000e-07)
+ (4.020000000e-06, 1.140000e-07)
+ (5.000000000e-06, 1.140000e-07)
+ (5.020000000e-06, 1.000000e-07)
+ (6.000000000e-06, 1.000000e-07)
+ (6.020000000e-06, 1.140000e-07)
+ (7.000000000e-06, 1.140000e-07)
+ (7.020000000e-06, 1.000000e-07)
+ (8.000000000e-06, 1.000000e-07)
+ (8.020000000e-06, 1.140000e-07)
+ (9.000000000e-06, 1.140000e-07)
+ (9.020000000e-06, 1.000000e-07)
+ (1.000000000e-05, 1.000000e-07)
+ (1.002000000e-05, 1.140000e-07)
+ (1.100000000e-05, 1.140000e-07)
+ (1.102000000e-05, 1.000000e-07)
+ (1.200000000e-05, 1.000000e-07)
+ (1.202000000e-05, 1.140000e-07)
+ (1.300000000e-05, 1.140000e-07)
+ (1.302000000e-05, 1.000000e-07)
+ (1.400000000e-05, 1.000000e-07)
+ (1.402000000e-05, 1.140000e-07)
+ (1.500000000e-05, 1.140000e-07)
+ (1.502000000e-05, 1.000000e-07)
+ (1.700000000e-05, 1.000000e-07)
+ (1.702000000e-05, 1.140000e-07)
+ (1.800000000e-05, 1.140000e-07)
+ (1.802000000e-05, 1.000000e-07)
+ (1.900000000e-05, 1.000000e-07)
+ (1.902000000e-05, 1.140000e-07)
+ (2.000000000e-05, 1.140000e-07)
+ (2.002000000e-05, 1.000000e-07)
+ (2.100000000e-05, 1.000000e-07)
+ (2.102000000e-05, 1.140000e-07)
+ (2.200000000e-05, 1.140000e-07)
+ (2.202000000e-05, 1.000000e-07)
+ (2.300000000e-05, 1.000000e-07)
+ (2.302000000e-05, 1.140000e-07)
+ (2.400000000e-05, 1.140000e-07)
+ (2.402000000e-05, 1.000000e-07)
+ (2.500000000e-05, 1.000000e-07)
+ (2.502000000e-05, 1.140000e-07)
+ (2.600000000e-05, 1.140000e-07)
+ (2.602000000e-05, 1.000000e-07)
+ (2.700000000e-05, 1.000000e-07)
+ (2.702000000e-05, 1.140000e-07)
+ (2.900000000e-05, 1.140000e-07)
+ (2.902000000e-05, 1.000000e-07)
+ (3.100000000e-05, 1.000000e-07)
+ (3.102000000e-05, 1.140000e-07)
+ (3.200000000e-05, 1.140000e-07)
+ (3.202000000e-05, 1.000000e-07)
+ (3.300000000e-05, 1.000000e-07)
+ (3.302000000e-05, 1.140000e-07)
+ (3.400000000e-05, 1.140000e-07)
+ (3.402000000e-05, 1.000000e-07)
+ (3.500000000e-05, 1.000000e-07)
+ (3.502000000e-05, 1.140000e-07)
+ (3.600000000e-05, 1.140000e-07)
+ (3.602000000e-05, 1.000000e-07)
+ (3.700000000e-05, 1.000000e-07)
+ (3.702000000e-05, 1.140000e-07)
+ (3.800000000e-05, 1.140000e-07)
+ (3.802000000e-05, 1.000000e-07)
+ (3.900000000e-05, 1.000000e-07)
+ (3.902000000e-05, 1.140000e-07)
+ (4.100000000e-05, 1.140000e-07)
+ (4.102000000e-05, 1.000000e-07)
+ (4.200000000e-05, 1.000000e-07)
+ (4.202000000e-05, 1.140000e-07)
+ (4.300000000e-05, 1.140000e-07)
+ (4.302000000e-05, 1.000000e-07)
+ (4.500000000e-05, 1.000000e-07)
+ (4.502000000e-05, 1.140000e-07)
+ (4.600000000e-05, 1.140000e-07)
+ (4.602000000e-05, 1.000000e-07)
+ (4.700000000e-05, 1.000000e-07)
+ (4.702000000e-05, 1.140000e-07)
+ (4.800000000e-05, 1.140000e-07)
+ (4.802000000e-05, 1.000000e-07)
+ (4.900000000e-05, 1.000000e-07)
+ (4.902000000e-05, 1.140000e-07)
+ (5.000000000e-05, 1.140000e-07)
+ (5.002000000e-05, 1.000000e-07)
+ (5.100000000e-05, 1.000000e-07)
+ (5.102000000e-05, 1.140000e-07)
+ (5.300000000e-05, 1.140000e-07)
+ (5.302000000e-05, 1.000000e-07)
+ (5.500000000e-05, 1.000000e-07)
+ (5.502000000e-05, 1.140000e-07)
+ (5.700000000e-05, 1.140000e-07)
+ (5.702000000e-05, 1.000000e-07)
+ (5.900000000e-05, 1.000000e-07)
+ (5.902000000e-05, 1.140000e-07)
+ (6.000000000e-05, 1.140000e-07)
+ (6.002000000e-05, 1.000000e-07)
+ (6.100000000e-05, 1.000000e-07)
+ (6.102000000e-05, 1.140000e-07)
+ (6.200000000e-05, 1.140000e-07)
+ (6.202000000e-05, 1.000000e-07)
+ (6.300000000e-05, 1.000000e-07)
+ (6.302000000e-05, 1.140000e-07)
+ (6.500000000e-05, 1.140000e-07)
+ (6.502000000e-05, 1.000000e-07)
+ (6.600000000e-05, 1.000000e-07)
