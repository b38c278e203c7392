# Written by helva paths --generate from seed 4 and the [paths] settings of the kit; do not edit
seed = 4

[wires]
in = 0.584
n1 = 1.353
n10 = 1.034
n2 = 0.887
n3 = 0.874
n4 = 1.517
n5 = 4.506
n6 = 1.587
n7 = 3.723
n8 = 0.829
n9 = 1.522
out = 0.509
y_s1 = 0.553
y_s10 = 4.947
y_s11 = 0.575
y_s12 = 3.016
y_s13 = 4.078
y_s2 = 1.444
y_s3 = 6.201
y_s4 = 1.973
y_s5 = 8.634
y_s6 = 1.522
y_s7 = 2.55
y_s8 = 3.985
y_s9 = 1.145

[sides]
"p1/B" = 0
"p10/B" = 0
"p11/A" = 1
"p11/B" = 1
"p2/A" = 1
"p3/A0" = 0
"p3/A1" = 1
"p4/A" = 1
"p5/B" = 1
"p6/A" = 0
"p7/A" = 1
"p7/C" = 1
"p8/A0" = 0
"p8/S" = 1
"p9/A" = 1
"p9/B" = 1
"s11/A" = 1
"s12/A" = 0
"s13/A1" = 0
"s13/S" = 0
"s2/B" = 1
"s3/A" = 0
"s4/A1" = 0
"s4/S" = 1
"s5/A" = 1
"s6/A" = 0
"s7/B" = 1
"s8/A" = 1
"s9/B" = 0
"s9/C" = 0
