# Written by helva paths --generate from seed 1 and the [paths] settings of the kit; do not edit
seed = 1

[wires]
in = 0.806
n1 = 7.278
n2 = 7.699
n3 = 1.235
n4 = 0.742
n5 = 1.326
n6 = 8.359
n7 = 1.626
out = 0.65
y_s1 = 3.081
y_s2 = 0.797
y_s3 = 8.827
y_s4 = 6.889
y_s5 = 2.42
y_s6 = 0.614
y_s7 = 4.762
y_s8 = 2.476
y_s9 = 4.328

[sides]
"p1/A1" = 1
"p1/A2" = 0
"p2/B" = 1
"p2/C" = 1
"p3/A0" = 0
"p3/S" = 1
"p4/A1" = 1
"p4/B1" = 0
"p5/B" = 0
"p6/A" = 1
"p6/C" = 1
"p7/A2" = 1
"p7/B1" = 0
"p8/A" = 1
"p8/B" = 1
"s1/A1" = 0
"s1/B1" = 0
"s2/A" = 1
"s3/B" = 0
"s4/A" = 1
"s5/A" = 0
"s6/A0" = 1
"s6/A1" = 0
"s7/A1" = 0
"s7/S" = 0
"s8/A" = 0
"s9/B" = 0
