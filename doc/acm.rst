ACM solver
==========

The ACM solver models the long-channel nMOS device of *Correction of the errors due to the non zero drain-to-source voltage in the gm/ID based Vth extraction methods* (Fajardo and Galup-Montoro, section II) with the Advanced Compact MOSFET equations (1) to (5). Its curves are closed-form, so the solver knows the exact gate voltage at which the source-end inversion charge qIS equals 1 or 0.5. HELVA's own threshold criteria, the same code that the threshold probe runs on the kit's devices, are applied to these curves and held to that ground truth.

Model
-----

The solver follows the paper's process and device. Three constants that the paper does not print are textbook values for silicon at 300 K.

=================  ====================  ==========================================
Parameter          Value                 Source
=================  ====================  ==========================================
NA                 6e16 cm^-3            section II.B
tox                7.8 nm                section II.B
mu0                0.036238 m^2/Vs       section II.B, printed as 0.*36238
VFB                -0.8 V                section II.B prints 0.8 V
W/L                32 um / 3.2 um        section II.B
Temperature        27 C (300.15 K)       section II.B
eps_si, eps_ox     11.7, 3.97            not printed
ni                 1.08e10 cm^-3         not printed
=================  ====================  ==========================================

The parameters live in ``kit/acm.toml``. Equation (6) of the paper, Vth = VFB + 2 phiF + gamma sqrt(2 phiF), gives its 283.6 mV only with VFB = -0.8 V, and the printed +0.8 V gives 1884.1 mV. The three constants that the paper leaves out were chosen among common textbook values because they reproduce the 283.6 mV at 300 K. They are a choice, not a reading of the paper: with eps_ox = 3.9 the same equation gives 289.1 mV.

The surface potential in weak inversion, phi_sa, follows from VG = VFB + phi_sa + gamma sqrt(phi_sa), and the slope factor is n = 1 + gamma / (2 sqrt(phi_sa)). Equation (3) gives the pinch-off voltage,

.. math::

   V_P = \phi_{sa} - 2\phi_F - \phi_t\left[1 + \ln\frac{n}{n-1}\right].

The unified charge control relation q + ln q = (VP - V)/phi_t + 1 is solved in closed form as q = W(e^((VP - V)/phi_t + 1)) at the source (V = 0) and at the drain (V = VDS). With the specific current IS = mu n C'ox phi_t^2 W / (2L), equation (1) becomes ID = IS [(qS^2 + 2 qS) - (qD^2 + 2 qD)]. gm/ID is taken from equation (4) and its slope from equation (5), in the normalised forms that the threshold probe guide derives (section "Criteria and their corrections").

The solver runs in two variants:

* The physical variant lets n follow VG through equation (3), as the paper does.
* The constant-n variant holds n at its value at threshold and uses VP = (VG - Vth) / n, with the same threshold. On these curves the corrected criteria are exact, so any error is HELVA's.

The threshold (qIS = 1 at VS = 0) is the gate voltage at which VP vanishes, found by bisection. Vth(q=0.5) lies where VP = phi_t (ln 0.5 - 0.5). The exact peak of -d(gm/ID)/dVG is found by golden-section search on the curve's own slope. On the constant-n curves that slope is equation (5). Where n follows VG, equation (5) leaves out dn/dVG and puts the peak about 0.3 mV low, so the physical curve's slope is taken as a central difference of equation (4).

Running the solver
------------------

``make acm`` builds HELVA and runs the solver, and ``target/release/helva acm`` runs it alone. It takes under a second.

The solver tabulates ID and gm of both variants at every drain voltage of the paper's sweep (0.1, 10, 20, 30, 40 and 50 mV) over VG from -0.3 V to 1.0 V in 1 mV steps. The sweep must start deep enough in weak inversion that the normalising window, which begins at 100 times the off-end current, starts below qIS = 1e-5. Otherwise gm/ID at the window falls short of its weak-inversion value and moves every corrected crossing (starting at 0 V moves them by 0.16 mV), so the solver refuses such a sweep. The tables go into one ngspice deck (``decks/acm.sp``) as piecewise-linear sources over the gate voltage, and the deck runs the probe's measures on them. The Vth figures are then read back through the probe's own code, which also applies the dVG correction of equation (14). Every crossing, peak and correction is therefore found exactly as it is for the kit's devices.

======================  ==========================================================================
File                    Contents
======================  ==========================================================================
build/acm/tables.csv    Vth by every criterion, uncorrected and corrected, with the exact values,
                        per variant and drain voltage
build/acm/curves.csv    qS, qD, n, ID, gm/ID and its slope per variant, drain and gate voltage
build/acm/differences.md  every difference from the paper's tables, none gated
======================  ==========================================================================

The paper's Tables 2 to 4 and its values (6) and (18) to (20) are kept in ``tests/fixtures/paper_tables.csv``. The file was written by ``tests/fixtures/paper_tables.py`` from the text copy of the paper, and CI does not run the script. A missing, doubled or garbled row of the file stops the solver with an error that names the row.

Figures
-------

The solver prints its figures as ``name = value``. The ``acm`` bench of ``signoff/helva.toml`` gates four of them, and the others are reported.

==========================  ================================================================  ========
Figure                      Meaning                                                           Gated
==========================  ================================================================  ========
vth_eq6_mv                  equation (6) with the model's constants                           yes
ground_truth_error_mv       worst distance of a corrected q=1 or q=0.5 crossing from the       yes
                            exact threshold, constant-n variant, every drain voltage
check_point_qid             qID for qIS = 1 at VDS = phi_t / 2                                yes
check_point_level           the corrected q=1 level at VDS = phi_t / 2                        yes
physical_error_q1_mv        the same distance as the ground truth, physical variant, q=1      no
physical_error_q05_mv       the same for q=0.5                                                no
peak_error_constant_n_mv    worst distance of the corrected peak from Vth(q=0.5), constant n  no
peak_error_physical_mv      the same, physical variant                                        no
peak_shift_residual_mv      worst exact peak shift less equation (14), constant n             no
peak_location_error_mv      worst distance of the peak found by the probe's measures from     no
                            the exact peak, both variants
vth_q1_mv, vth_q05_mv       exact thresholds of the physical variant                          no
n_q1, n_q05, n_constant     slope factor at those thresholds, and the constant-n value        no
gm_check_physical           worst difference between gm from equation (4) and dID/dVG         no
==========================  ================================================================  ========

The physical variant misses the exact thresholds by 2.4 to 2.9 mV, because its gm/ID maximum corresponds to n = 1.191, while n is 1.167 at threshold. Equation (14) under-corrects the peak on exact curves, so the corrected peak stays 2.0 to 9.8 mV above Vth(q=0.5) on the constant-n variant. Neither is gated, because both are properties of the method and not faults of HELVA. The results and the differences from the paper are in the results section of this guide (``doc/results/acm.rst``).

The ``criteria_exchanged`` fault under ``tests/faults/`` exchanges the q=1 and q=0.5 levels in the criterion code, and must fail the ground-truth row.
