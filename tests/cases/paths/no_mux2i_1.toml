# Written by helva paths --generate from seed 5 and the [paths] settings of the kit; do not edit
seed = 5

[wires]
in = 1.992
n1 = 6.447
n10 = 7.47
n2 = 1.532
n3 = 5.226
n4 = 2.154
n5 = 6.297
n6 = 1.432
n7 = 0.509
n8 = 1.377
n9 = 4.113
out = 0.526
y_s1 = 1.264
y_s10 = 1.577
y_s11 = 8.92
y_s12 = 0.518
y_s13 = 1.81
y_s14 = 2.087
y_s15 = 3.164
y_s16 = 2.48
y_s17 = 7.813
y_s18 = 0.642
y_s19 = 3.953
y_s2 = 4.255
y_s20 = 4.797
y_s21 = 1.304
y_s22 = 0.543
y_s23 = 6.42
y_s3 = 1.579
y_s4 = 9.271
y_s5 = 9.989
y_s6 = 2.224
y_s7 = 2.154
y_s8 = 1.853
y_s9 = 2.59

[sides]
"p1/B" = 1
"p10/A" = 1
"p10/B" = 1
"p2/A" = 1
"p3/A" = 0
"p4/A" = 0
"p5/A" = 1
"p5/B" = 1
"p6/A" = 0
"p7/A1" = 1
"p7/B1" = 0
"p9/B" = 0
"s1/A" = 0
"s10/A" = 1
"s10/C" = 1
"s12/A2" = 1
"s12/B1" = 1
"s13/A" = 1
"s13/C" = 1
"s14/B" = 1
"s16/A2" = 1
"s16/B1" = 1
"s17/A" = 1
"s18/B" = 0
"s19/B" = 0
"s2/A2" = 1
"s2/B1" = 0
"s20/A2" = 0
"s20/B1" = 1
"s21/B" = 1
"s21/C" = 1
"s22/A" = 0
"s23/A" = 0
"s23/B" = 1
"s3/A" = 0
"s4/A" = 0
"s5/A" = 0
"s5/C" = 1
"s6/A" = 0
"s7/A2" = 1
"s7/B1" = 0
"s8/B" = 0
"s9/B" = 1
"s9/C" = 1
