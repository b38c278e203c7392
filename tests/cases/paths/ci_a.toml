# Written by helva paths --generate from seed 7 and the [paths] settings of the kit; do not edit
seed = 7

[wires]
in = 8.361
n1 = 0.969
n2 = 1.46
n3 = 2.435
n4 = 4.174
n5 = 3.22
n6 = 1.283
n7 = 5.008
n8 = 1.329
n9 = 0.522
out = 0.807
y_s1 = 3.399
y_s10 = 2.763
y_s11 = 0.665
y_s12 = 7.194
y_s13 = 9.984
y_s14 = 8.586
y_s15 = 5.405
y_s16 = 0.591
y_s17 = 0.743
y_s18 = 1.351
y_s19 = 8.99
y_s2 = 1.206
y_s20 = 4.191
y_s3 = 6.051
y_s4 = 1.069
y_s5 = 8.728
y_s6 = 0.611
y_s7 = 1.877
y_s8 = 8.798
y_s9 = 4.018

[sides]
"p10/A" = 1
"p10/B" = 1
"p2/A" = 1
"p2/C" = 1
"p3/A" = 1
"p3/B" = 1
"p4/A" = 1
"p4/C" = 1
"p5/B" = 1
"p5/C" = 1
"p6/A" = 1
"p6/C" = 1
"p7/A" = 1
"p7/C" = 1
"p8/B" = 1
"p8/C" = 1
"p9/B" = 1
"p9/C" = 1
"s11/B" = 0
"s11/C" = 0
"s18/B" = 1
"s18/C" = 1
"s3/A" = 1
"s3/C" = 1
"s4/A" = 0
"s4/C" = 1
"s6/A" = 0
"s6/C" = 0
"s8/A" = 1
"s8/B" = 1
"s9/A" = 0
"s9/C" = 0
