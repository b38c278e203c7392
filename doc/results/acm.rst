ACM solver results
==================

These figures come from ``helva acm`` at commit b674b41, whose full table of differences is ``build/acm/differences.md``. The sign-off run of the same commit printed the same four gated figures.

Gated figures
-------------

==========================  ===========  ==================  ======
Figure                      Value        Limit               Result
==========================  ===========  ==================  ======
vth_eq6_mv                  284.072      283.1 to 284.1      pass
ground_truth_error_mv       0.0007       at most 0.1         pass
check_point_qid             0.76625      0.7655 to 0.7665    pass
check_point_level           0.531032     0.53095 to 0.53105  pass
==========================  ===========  ==================  ======

With the ``criteria_exchanged`` fault the ground-truth error is 36.01 mV, the distance between the q=1 and q=0.5 thresholds, and the row fails.

Differences from the paper
--------------------------

None of these differences is gated. Each is HELVA's value less the paper's.

=========================================  ===============  ===============  ==============
Item                                       Paper            HELVA            Difference
=========================================  ===============  ===============  ==============
VFB                                        0.8 V            -0.8 V           sign
Equation (6)                               283.6 mV         284.07 mV        +0.47 mV
Vth(q=1), (18)                             370.2 mV         373.23 mV        +3.03 mV
Vth(q=0.5), (18)                           333.4 mV         336.70 mV        +3.30 mV
n at Vth(q=1) and Vth(q=0.5), (19)         1.174, 1.177     1.167, 1.170     -0.007
Classical Vth from q=1 and q=0.5, (20)     286.7, 285.8 mV  288.68, 288.57   +1.98, +2.77 mV
Table 2, uncorrected Vth                   370.7 to 396.3   375.8 to 401.7   +5.1 to +5.8 mV
Table 2, error without correction          0.5 to 26.1 mV   2.5 to 28.4 mV   +1.9 to +2.5 mV
Table 3, change of the q=1 level (x 1000)  2.4 to 107.3     0.24 to 107.29   -2.16 at 0.1 mV
Table 3, error with correction             0.0 to 0.5 mV    2.4 to 2.9 mV    +2.3 to +2.5 mV
n of dVG in equation (14)                  1.177            1.1906           +0.014
Table 4, dVG of equation (14)              0.04 to 14.07    0.04 to 14.25    up to +0.18 mV
Table 4, error of the corrected peak       0.01 to 8.13 mV  0.81 to 10.84    -0.53 to +3.06 mV
=========================================  ===============  ===============  ==============

With the printed VFB of +0.8 V, equation (6) gives 1884.1 mV. At 300.00 K instead of 300.15 K it gives 283.60 mV. The equation (6) row therefore checks HELVA's code with the chosen constants (eps_ox = 3.97, ni = 1.08e10 cm^-3), which the paper does not print. With eps_ox = 3.9 it would give 289.1 mV. The paper's own (18) and (19) give 286.36 and 286.18 mV through the definitions of its Table 1, where its (20) prints 286.7 and 285.8 mV.

The paper's dVG takes n at Vth(q=0.5) from its (19). HELVA's takes n from the gm/ID maximum, as the probe does, and that value is 1.1906 against 1.1700 at Vth(q=0.5). With 1.1700 the shift at 50 mV would be 14.003 mV instead of 14.249 mV.

The change of the q=1 level agrees with the paper within 0.04 at every drain voltage but 0.1 mV, where the paper prints 2.4 and the closed form gives 0.24.

Most of the remaining difference has two causes. HELVA's thresholds lie 3.0 to 3.3 mV above the paper's (18), because of the constants that the paper does not print. HELVA's physical variant also misses its own exact thresholds by 2.4 to 2.9 mV after correction, because its gm/ID maximum corresponds to n = 1.191 while n is 1.167 at threshold. The paper's Table 3 shows 0.0 to 0.5 mV there.

Residuals of the method
-----------------------

On the constant-n variant the corrected q=1 and q=0.5 crossings return the exact thresholds within 0.0007 mV at every drain voltage. On both variants the peak found by the probe's measures lies within 0.0068 mV of the exact peak of the curve.

Equation (14) moves the peak in the right direction but by less than the exact shift, so the corrected peak stays above Vth(q=0.5).

==========  ===================  ==========  ==========  =============
VDS (mV)    Equation (14) (mV)   Exact (mV)  Residual    (14) / exact
==========  ===================  ==========  ==========  =============
0.1         0.039                0.058       0.019       0.666
10          3.665                5.666       2.001       0.647
20          6.879                10.971      4.091       0.627
30          9.651                15.843      6.192       0.609
40          12.002               20.155      8.153       0.595
50          13.966               23.716      9.749       0.589
==========  ===================  ==========  ==========  =============

The constant-n slope factor is 1.167. On the constant-n curves the peak method's corrected spread over the sweep is 9.73 mV against 23.66 mV uncorrected, a ratio of 0.41, so the peak method leaves two fifths of the spread even on an ideal device.
