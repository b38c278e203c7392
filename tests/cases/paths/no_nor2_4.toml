# Written by helva paths --generate from seed 3 and the [paths] settings of the kit; do not edit
seed = 3

[wires]
in = 4.366
n1 = 1.877
n10 = 1.645
n2 = 1.24
n3 = 0.598
n4 = 2.678
n5 = 1.967
n6 = 1.352
n7 = 0.631
n8 = 2.353
n9 = 0.959
out = 5.178
y_s1 = 5.519
y_s10 = 0.897
y_s11 = 8.976
y_s12 = 9.075
y_s2 = 1.323
y_s3 = 1.312
y_s4 = 0.967
y_s5 = 4.293
y_s6 = 7.127
y_s7 = 0.51
y_s8 = 7.717
y_s9 = 1.637

[sides]
"p11/A1" = 1
"p11/A2" = 0
"p2/A0" = 0
"p2/A1" = 1
"p3/A" = 1
"p3/C" = 1
"p4/A1" = 1
"p4/A2" = 0
"p5/A0" = 1
"p5/A1" = 0
"p6/B" = 1
"p7/A0" = 1
"p7/A1" = 0
"p8/A" = 1
"p8/C" = 1
"p9/B" = 1
"s1/A2" = 0
"s1/B1" = 1
"s11/A0" = 1
"s11/A1" = 1
"s12/A0" = 0
"s12/A1" = 0
"s2/A0" = 0
"s2/S" = 0
"s3/A" = 0
"s3/C" = 1
"s4/A0" = 1
"s4/A1" = 1
"s5/A0" = 0
"s5/S" = 1
"s6/A2" = 0
"s6/B1" = 0
"s7/A" = 1
"s8/A0" = 0
"s8/A1" = 1
"s9/A" = 1
"s9/C" = 0
