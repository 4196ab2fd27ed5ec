* photocurrent of receive_noisy, written by meas/stimulus.py
* v(since) counts microseconds from the rise of CAL_DONE.
gpd vdda in table {v(since)*1e-6} =
+ (0.000000000e+00, 1.000000e-07)
+ (2.000000000e-06, 1.000000e-07)
+ (2.020000000e-06, 1.140000e-07)
+ (2.500000000e-06, 1.140000e-07)
+ (2.520000000e-06, 1.000000e-07)
+ (3.000000000e-06, 1.000000e-07)
+ (3.020000000e-06, 1.140000e-07)
+ (3.500000000e-06, 1.140000e-07)
+ (3.520000000e-06, 1.000000e-07)
+ (4.000000000e-06, 1.000000e-07)
+ (4.020000000e-06, 1.140000e-07)
+ (4.500000000e-06, 1.140000e-07)
+ (4.520000000e-06, 1.000000e-07)
+ (5.000000000e-06, 1.000000e-07)
+ (5.020000000e-06, 1.140000e-07)
+ (5.500000000e-06, 1.140000e-07)
+ (5.520000000e-06, 1.000000e-07)
+ (6.000000000e-06, 1.000000e-07)
+ (6.020000000e-06, 1.140000e-07)
+ (6.500000000e-06, 1.140000e-07)
+ (6.520000000e-06, 1.000000e-07)
+ (7.000000000e-06, 1.000000e-07)
+ (7.020000000e-06, 1.140000e-07)
+ (7.500000000e-06, 1.140000e-07)
+ (7.520000000e-06, 1.000000e-07)
+ (8.000000000e-06, 1.000000e-07)
+ (8.020000000e-06, 1.140000e-07)
+ (8.500000000e-06, 1.140000e-07)
+ (8.520000000e-06, 1.000000e-07)
+ (9.500000000e-06, 1.000000e-07)
+ (9.520000000e-06, 1.140000e-07)
+ (1.000000000e-05, 1.140000e-07)
+ (1.002000000e-05, 1.000000e-07)
+ (1.050000000e-05, 1.000000e-07)
+ (1.052000000e-05, 1.140000e-07)
+ (1.100000000e-05, 1.140000e-07)
+ (1.102000000e-05, 1.000000e-07)
+ (1.150000000e-05, 1.000000e-07)
+ (1.152000000e-05, 1.140000e-07)
+ (1.200000000e-05, 1.140000e-07)
+ (1.202000000e-05, 1.000000e-07)
+ (1.250000000e-05, 1.000000e-07)
+ (1.252000000e-05, 1.140000e-07)
+ (1.300000000e-05, 1.140000e-07)
+ (1.302000000e-05, 1.000000e-07)
+ (1.350000000e-05, 1.000000e-07)
+ (1.352000000e-05, 1.140000e-07)
+ (1.400000000e-05, 1.140000e-07)
+ (1.402000000e-05, 1.000000e-07)
+ (1.450000000e-05, 1.000000e-07)
+ (1.452000000e-05, 1.140000e-07)
+ (1.550000000e-05, 1.140000e-07)
+ (1.552000000e-05, 1.000000e-07)
+ (1.650000000e-05, 1.000000e-07)
+ (1.652000000e-05, 1.140000e-07)
+ (1.700000000e-05, 1.140000e-07)
+ (1.702000000e-05, 1.000000e-07)
+ (1.750000000e-05, 1.000000e-07)
+ (1.752000000e-05, 1.140000e-07)
+ (1.800000000e-05, 1.140000e-07)
+ (1.802000000e-05, 1.000000e-07)
+ (1.850000000e-05, 1.000000e-07)
+ (1.852000000e-05, 1.140000e-07)
+ (1.900000000e-05, 1.140000e-07)
+ (1.902000000e-05, 1.000000e-07)
+ (1.950000000e-05, 1.000000e-07)
+ (1.952000000e-05, 1.140000e-07)
+ (2.000000000e-05, 1.140000e-07)
+ (2.002000000e-05, 1.000000e-07)
+ (2.050000000e-05, 1.000000e-07)
+ (2.052000000e-05, 1.140000e-07)
+ (2.150000000e-05, 1.140000e-07)
+ (2.152000000e-05, 1.000000e-07)
+ (2.200000000e-05, 1.000000e-07)
+ (2.202000000e-05, 1.140000e-07)
+ (2.250000000e-05, 1.140000e-07)
+ (2.252000000e-05, 1.000000e-07)
+ (2.350000000e-05, 1.000000e-07)
+ (2.352000000e-05, 1.140000e-07)
+ (2.400000000e-05, 1.140000e-07)
+ (2.402000000e-05, 1.000000e-07)
+ (2.450000000e-05, 1.000000e-07)
+ (2.452000000e-05, 1.140000e-07)
+ (2.500000000e-05, 1.140000e-07)
+ (2.502000000e-05, 1.000000e-07)
+ (2.550000000e-05, 1.000000e-07)
+ (2.552000000e-05, 1.140000e-07)
+ (2.600000000e-05, 1.140000e-07)
+ (2.602000000e-05, 1.000000e-07)
+ (2.650000000e-05, 1.000000e-07)
+ (2.652000000e-05, 1.140000e-07)
+ (2.750000000e-05, 1.140000e-07)
+ (2.752000000e-05, 1.000000e-07)
+ (2.850000000e-05, 1.000000e-07)
+ (2.852000000e-05, 1.140000e-07)
+ (2.950000000e-05, 1.140000e-07)
+ (2.952000000e-05, 1.000000e-07)
+ (3.050000000e-05, 1.000000e-07)
+ (3.052000000e-05, 1.140000e-07)
+ (3.100000000e-05, 1.140000e-07)
+ (3.102000000e-05, 1.000000e-07)
+ (3.150000000e-05, 1.000000e-07)
+ (3.152000000e-05, 1.140000e-07)
+ (3.200000000e-05, 1.140000e-07)
+ (3.202000000e-05, 1.000000e-07)
+ (3.250000000e-05, 1.000000e-07)
+ (3.252000000e-05, 1.140000e-07)
+ (3.350000000e-05, 1.140000e-07)
+ (3.352000000e-05, 1.000000e-07)
+ (3.400000000e-05, 1.000000e-07)
+ (3.402000000e-05, 1.140000e-07)
+ (3.450000000e-05, 1.140000e-07)
+ (3.452000000e-05, 1.000000e-07)
+ (3.500000000e-05, 1.000000e-07)
+ (3.502000000e-05, 1.140000e-07)
+ (3.550000000e-05, 1.140000e-07)
+ (3.552000000e-05, 1.000000e-07)
+ (3.600000000e-05, 1.000000e-07)
+ (3.602000000e-05, 1.140000e-07)
+ (3.650000000e-05, 1.140000e-07)
+ (3.652000000e-05, 1.000000e-07)
+ (3.750000000e-05, 1.000000e-07)
+ (3.752000000e-05, 1.140000e-07)
+ (3.800000000e-05, 1.140000e-07)
+ (3.802000000e-05, 1.000000e-07)
+ (3.850000000e-05, 1.000000e-07)
+ (3.852000000e-05, 1.140000e-07)
+ (3.950000000e-05, 1.140000e-07)
+ (3.952000000e-05, 1.000000e-07)
+ (4.050000000e-05, 1.000000e-07)
+ (4.052000000e-05, 1.140000e-07)
+ (4.100000000e-05, 1.140000e-07)
+ (4.102000000e-05, 1.000000e-07)
+ (4.150000000e-05, 1.000000e-07)
+ (4.152000000e-05, 1.140000e-07)
+ (4.200000000e-05, 1.140000e-07)
+ (4.202000000e-05, 1.000000e-07)
+ (4.250000000e-05, 1.000000e-07)
+ (4.252000000e-05, 1.140000e-07)
+ (4.350000000e-05, 1.140000e-07)
+ (4.352000000e-05, 1.000000e-07)
+ (4.450000000e-05, 1.000000e-07)
+ (4.452000000e-05, 1.140000e-07)
+ (4.550000000e-05, 1.140000e-07)
+ (4.552000000e-05, 1.000000e-07)
+ (4.600000000e-05, 1.000000e-07)
+ (4.602000000e-05, 1.140000e-07)
+ (4.650000000e-05, 1.140000e-07)
+ (4.652000000e-05, 1.000000e-07)
+ (4.750000000e-05, 1.000000e-07)
+ (4.752000000e-05, 1.140000e-07)
+ (4.800000000e-05, 1.140000e-07)
+ (4.802000000e-05, 1.000000e-07)
+ (4.850000000e-05, 1.000000e-07)
+ (4.852000000e-05, 1.140000e-07)
+ (4.950000000e-05, 1.140000e-07)
+ (4.952000000e-05, 1.000000e-07)
+ (5.000000000e-05, 1.000000e-07)
+ (5.002000000e-05, 1.140000e-07)
+ (5.050000000e-05, 1.140000e-07)
+ (5.052000000e-05, 1.000000e-07)
+ (5.100000000e-05, 1.000000e-07)
+ (5.102000000e-05, 1.140000e-07)
+ (5.150000000e-05, 1.140000e-07)
+ (5.152000000e-05, 1.000000e-07)
+ (5.250000000e-05, 1.000000e-07)
+ (5.252000000e-05, 1.140000e-07)
+ (5.350000000e-05, 1.140000e-07)
+ (5.352000000e-05, 1.000000e-07)
+ (5.450000000e-05, 1.000000e-07)
+ (5.452000000e-05, 1.140000e-07)
+ (5.550000000e-05, 1.140000e-07)
+ (5.552000000e-05, 1.000000e-07)
+ (5.650000000e-05, 1.000000e-07)
+ (5.652000000e-05, 1.140000e-07)
+ (5.700000000e-05, 1.140000e-07)
+ (5.702000000e-05, 1.000000e-07)
+ (5.750000000e-05, 1.000000e-07)
+ (5.752000000e-05, 1.140000e-07)
+ (5.850000000e-05, 1.140000e-07)
+ (5.852000000e-05, 1.000000e-07)
+ (5.900000000e-05, 1.000000e-07)
+ (5.902000000e-05, 1.140000e-07)
+ (5.950000000e-05, 1.140000e-07)
+ (5.952000000e-05, 1.000000e-07)
+ (6.000000000e-05, 1.000000e-07)
+ (6.002000000e-05, 1.140000e-07)
+ (6.050000000e-05, 1.140000e-07)
+ (6.052000000e-05, 1.000000e-07)
+ (6.100000000e-05, 1.000000e-07)
+ (6.102000000e-05, 1.140000e-07)
+ (6.150000000e-05, 1.140000e-07)
+ (6.152000000e-05, 1.000000e-07)
+ (6.200000000e-05, 1.000000e-07)
+ (6.202000000e-05, 1.140000e-07)
+ (6.250000000e-05, 1.140000e-07)
+ (6.252000000e-05, 1.000000e-07)
+ (6.350000000e-05, 1.000000e-07)
+ (6.352000000e-05, 1.140000e-07)
+ (6.450000000e-05, 1.140000e-07)
+ (6.452000000e-05, 1.000000e-07)
+ (6.550000000e-05, 1.000000e-07)
+ (6.552000000e-05, 1.140000e-07)
+ (6.600000000e-05, 1.140000e-07)
+ (6.602000000e-05, 1.000000e-07)
