Path correlation results
========================

These tables were written by ``doc/paths_tables.py`` from ``build/paths/tt.csv``, ``ss.csv`` and ``ff.csv`` of ``make signoff`` at commit 191194b (6 cores), which timed the eight cases at the three corners. ``helva paths`` at ec72974 gave the same tables. Each error is the model's arrival at ``out`` against ngspice's, and the effort model is held back where a stage's arc edge is a listed effort miss. The method is in the user guide's path correlation page.

Arrivals
--------

At tt
~~~~~

==========  =====  ============  =========  =======  ==========
Case        Input  ngspice (ps)  HELVA (%)  Kit (%)  Effort (%)
==========  =====  ============  =========  =======  ==========
no_inv_2    rise   1237.590      +2.15      -5.64    +29.41
no_inv_2    fall   1806.705      +3.46      -2.61    -4.38
no_nand3_1  rise   1547.700      +0.54      -1.16    +9.34
no_nand3_1  fall   1778.543      -0.32      -2.68    +8.90
no_nor2_4   rise   1895.934      +2.02      -4.51    +2.43
no_nor2_4   fall   1560.057      +0.79      -2.89    +12.07
no_a21oi_2  rise   2028.591      +0.98      -4.54    +20.87
no_a21oi_2  fall   2375.381      +3.77      -2.13    +2.47
no_mux2i_1  rise   2088.751      -1.08      -6.40    +7.91
no_mux2i_1  fall   2222.257      +2.90      -3.84    -0.77
no_xnor2_1  rise   2165.709      +1.77      -7.02    +6.56
no_xnor2_1  fall   1863.552      +3.55      -3.11    +12.88
ci_a        rise   2034.770      -3.74      -15.70   +3.42
ci_a        fall   2051.856      -3.79      -16.52   +1.56
ci_b        rise   1399.885      -1.06      -13.63   +23.16
ci_b        fall   1532.333      +0.42      -12.73   -3.72
==========  =====  ============  =========  =======  ==========

At ss
~~~~~

==========  =====  ============  =========  =======  ==========
Case        Input  ngspice (ps)  HELVA (%)  Kit (%)  Effort (%)
==========  =====  ============  =========  =======  ==========
no_inv_2    rise   1894.177      +0.40      +14.28   +34.93
no_inv_2    fall   2861.694      +2.81      +22.99   -6.02
no_nand3_1  rise   2406.892      +0.12      +19.10   +10.88
no_nand3_1  fall   2747.808      -0.44      +18.15   +8.94
no_nor2_4   rise   2965.440      +1.51      +17.95   +2.23
no_nor2_4   fall   2393.424      +0.06      +17.66   +13.53
no_a21oi_2  rise   3096.785      -0.17      +13.57   +24.08
no_a21oi_2  fall   3819.212      +2.85      +23.04   +1.14
no_mux2i_1  rise   3177.019      -1.33      +12.54   +9.42
no_mux2i_1  fall   3522.533      +2.51      +19.85   -0.27
no_xnor2_1  rise   3354.420      +1.01      +14.94   +5.67
no_xnor2_1  fall   2919.883      +2.61      +21.10   +13.58
ci_a        rise   3238.005      -4.61      +10.96   +3.98
ci_a        fall   3271.884      -4.99      +9.60    +2.34
ci_b        rise   2104.231      -2.57      +6.76    +28.27
ci_b        fall   2515.797      -0.08      +17.39   -3.85
==========  =====  ============  =========  =======  ==========

At ff
~~~~~

==========  =====  ============  =========  =======  ==========
Case        Input  ngspice (ps)  HELVA (%)  Kit (%)  Effort (%)
==========  =====  ============  =========  =======  ==========
no_inv_2    rise   959.110       +3.54      -19.94   +20.87
no_inv_2    fall   1317.535      +4.39      -21.81   -1.00
no_nand3_1  rise   1160.058      +0.14      -16.86   +7.32
no_nand3_1  fall   1340.539      +0.23      -17.33   held back
no_nor2_4   rise   1400.893      +2.44      -21.14   +3.39
no_nor2_4   fall   1199.967      +0.98      -21.11   +9.74
no_a21oi_2  rise   1586.678      +1.59      -20.62   +15.45
no_a21oi_2  fall   1695.833      +5.04      -16.14   +5.38
no_mux2i_1  rise   1626.614      -1.50      -23.34   held back
no_mux2i_1  fall   1597.542      +3.08      -14.94   held back
no_xnor2_1  rise   1621.224      +2.29      -25.21   +8.42
no_xnor2_1  fall   1376.384      +4.84      -21.22   held back
ci_a        rise   1494.204      -2.58      -28.32   +3.42
ci_a        fall   1502.722      -2.37      -28.44   +1.23
ci_b        rise   1124.951      -0.33      -28.89   +14.47
ci_b        fall   1067.839      +0.72      -23.75   +0.17
==========  =====  ============  =========  =======  ==========

Stage table
-----------

no_a21oi_2 with a falling input at ff, the case of the worst error of HELVA's library at any corner. Delays and slews are in ps.

=====  =======  ===========  ======  =========  ============  ==========  ========  ===========  ============  ==========  ========
Stage  Cell     Arc          Output  Load (fF)  ngspice (ps)  HELVA (ps)  Kit (ps)  Effort (ps)  ngspice slew  HELVA slew  Kit slew
=====  =======  ===========  ======  =========  ============  ==========  ========  ===========  ============  ==========  ========
p1     nor2_4   A            rise    5.85       69.1          71.0        68.6      62.8         55.4          54.6        51.8
p2     xnor2_1  B.A=1        rise    5.91       106.2         105.0       86.7      108.7        78.0          74.0        60.8
p3     mux2i_1  S.A0=0.A1=1  fall    10.18      76.7          76.2        70.5      106.2        70.2          65.5        63.4
p4     xnor2_1  B.A=1        fall    6.02       117.1         111.6       99.0      108.2        46.4          46.1        43.1
p5     xnor2_1  A.B=1        fall    28.23      175.9         189.3       156.8     227.1        132.8         144.0       117.0
p6     xnor2_1  B.A=0        rise    6.69       199.9         192.5       156.1     172.3        170.7         173.4       136.5
p7     nand3_1  B            fall    20.65      155.0         169.7       123.8     179.1        163.8         161.3       118.2
p8     mux2i_1  A1.A0=0.S=1  rise    20.06      315.7         369.9       274.1     356.1        379.6         428.6       340.0
p9     nand3_1  C            fall    6.02       98.5          103.4       71.8      71.2         95.8          101.0       84.2
p10    xnor2_1  A.B=0        rise    8.32       209.5         208.9       173.6     206.4        209.4         200.2       161.0
p11    nand3_1  C            fall    24.27      172.3         183.8       141.1     189.1        161.4         183.0       137.8
=====  =======  ===========  ======  =========  ============  ==========  ========  ===========  ============  ==========  ========
