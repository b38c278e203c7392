# Written by helva paths --generate from seed 6 and the [paths] settings of the kit; do not edit
seed = 6

[wires]
in = 0.548
n1 = 5.137
n2 = 1.702
n3 = 6.157
n4 = 3.343
n5 = 4.936
n6 = 1.049
n7 = 0.649
n8 = 6.304
n9 = 1.488
out = 3.399
y_s1 = 2.725
y_s10 = 1.609
y_s11 = 1.8
y_s12 = 0.764
y_s13 = 1.979
y_s14 = 0.654
y_s15 = 2.405
y_s16 = 2.031
y_s2 = 0.673
y_s3 = 4.836
y_s4 = 5.477
y_s5 = 3.293
y_s6 = 2.72
y_s7 = 1.017
y_s8 = 0.775
y_s9 = 5.269

[sides]
"p1/A1" = 1
"p1/A2" = 0
"p10/A1" = 1
"p10/A2" = 0
"p2/A0" = 0
"p2/A1" = 1
"p3/A0" = 1
"p3/S" = 1
"p4/A1" = 1
"p4/S" = 0
"p5/B" = 0
"p6/A" = 0
"p7/B" = 1
"p7/C" = 1
"p8/A" = 1
"p8/B" = 1
"p9/A" = 1
"p9/B" = 1
"s1/A" = 1
"s11/A2" = 0
"s11/B1" = 1
"s12/A0" = 0
"s12/A1" = 1
"s14/B" = 1
"s15/B" = 1
"s2/A0" = 0
"s2/A1" = 0
"s3/A" = 1
"s3/B" = 0
"s4/A" = 0
"s4/C" = 1
"s5/B" = 1
"s6/A" = 1
"s7/B" = 1
"s8/A1" = 1
"s8/S" = 1
"s9/A0" = 0
"s9/A1" = 1
