# Written by helva paths --generate from seed 2 and the [paths] settings of the kit; do not edit
seed = 2

[wires]
in = 0.512
n1 = 3.813
n2 = 6.17
n3 = 1.847
n4 = 9.408
n5 = 6.399
n6 = 0.845
n7 = 2.595
out = 2.051
y_s1 = 4.752
y_s2 = 1.295
y_s3 = 2.969
y_s4 = 3.014
y_s5 = 1.0
y_s6 = 2.981
y_s7 = 1.453
y_s8 = 1.669

[sides]
"p1/A0" = 1
"p1/A1" = 0
"p2/A" = 1
"p3/B" = 0
"p4/A" = 0
"p5/A" = 0
"p6/A0" = 0
"p6/A1" = 1
"p7/B" = 1
"p8/A1" = 1
"p8/S" = 0
"s3/B" = 0
"s4/A" = 1
"s5/B" = 0
"s6/A1" = 0
"s6/S" = 1
"s7/A2" = 1
"s7/B1" = 1
"s8/A1" = 0
"s8/S" = 0
