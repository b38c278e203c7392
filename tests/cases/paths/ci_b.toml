# Written by helva paths --generate from seed 8 and the [paths] settings of the kit; do not edit
seed = 8

[wires]
in = 0.53
n1 = 1.463
n2 = 1.018
n3 = 2.354
n4 = 1.596
n5 = 0.599
n6 = 4.607
n7 = 6.438
n8 = 3.146
n9 = 0.513
out = 8.22
y_s1 = 3.792
y_s10 = 7.817
y_s11 = 2.258
y_s12 = 2.02
y_s13 = 8.677
y_s14 = 5.901
y_s2 = 6.672
y_s3 = 2.2
y_s4 = 7.972
y_s5 = 8.346
y_s6 = 7.273
y_s7 = 3.485
y_s8 = 1.086
y_s9 = 4.509

[sides]
"p1/B" = 1
"p1/C" = 1
"p10/A" = 1
"p10/B" = 1
"p2/B" = 1
"p2/C" = 1
"p4/A" = 1
"p4/C" = 1
"p6/A" = 1
"p6/B" = 1
"p7/A" = 1
"p7/C" = 1
"p8/A" = 1
"p8/B" = 1
"s2/A" = 1
"s2/C" = 0
"s3/A" = 1
"s3/C" = 0
"s5/A" = 1
"s5/C" = 1
