Tau explanation
===============

The process time constant tau of the effort model changes from tt to ss and ff. ``helva tau`` asks how much of that change the devices' threshold voltage and specific current explain. A gate's delay is its load charge over its drive current, so with the load capacitance taken as the same at every corner, the ratio of tau at a corner to tau at tt is predicted by the ratio of VDD / Ion. Falling outputs are predicted from nfet_01v8 and rising outputs from pfet_01v8_hvt, both at the cells' minimum length (W 0.65 um and 1.0 um, L 0.15 um), because these are the devices drawn in the six cells.

Two predictions are set beside the measured ratio, per output edge and corner:

==============  =======================================================================================
Prediction      Ion at abs(VGS) = abs(VDS) = VDD
==============  =======================================================================================
Vth and IS      the ACM model of the threshold probe, with the corner's corrected Vth(q=1), n and IS
on-current      one ngspice operating point of the same device at that corner (``decks/tau.sp``)
==============  =======================================================================================

The measured ratio is tau of inv_2 at the corner over tau at tt, for the same output edge, from the effort model's fit. The on-current prediction shows how far any explanation that rests on the devices' drive current can reach. The gap between the two predictions is what three figures from weak and moderate inversion fail to say about the device at full drive. Velocity saturation and mobility reduction put the operating point below the ACM current, and figures that do not fit the ACM model can put it far above. The gap between the on-current prediction and the measured ratio lies beyond any explanation from the full-drive current alone, because the cells' capacitances and the currents below full gate drive, which every edge passes through, also change between corners.

The model's limit is the load capacitance, which is taken as the same at every corner. A corner that changes the cells' capacitance therefore shows up as an error of both predictions.

The ACM on-current
------------------

The probe reports, for each device and corner, Vth(q=1) corrected for drain voltage, the slope factor n from the weak-inversion maximum of gm/ID, and the specific current IS from the drain current at Vth(q=1) (see the threshold probe's guide). Vth(q=1) is the gate voltage at which the source-end inversion charge qS equals 1, so the pinch-off voltage is (VG - Vth) / n and the unified charge control relation of the ACM solver, q + ln q = (VP - V) / phi_t + 1, gives at each end of the channel:

.. math::

   q_S + \ln q_S = \frac{V_{DD} - V_{th}}{n \phi_t} + 1, \qquad
   q_D + \ln q_D = \frac{V_{DD} - V_{th}}{n \phi_t} + 1 - \frac{V_{DD}}{\phi_t}

   I_{on} = I_S \left[ (q_S^2 + 2 q_S) - (q_D^2 + 2 q_D) \right]

qS is solved with the ACM solver's own ``charge()`` (q = W(e^(x+1))), and the bracket with the probe's ``current_factor()``, the relation from which the probe takes IS. The figures are taken from the probe's table at its first drain voltage (0.1 mV), the row that the probe's ``vth_q1_DEVICE_mv`` figure also reports. pfet figures are magnitudes, and a Vth(q=1) outside 0 to VDD is refused.

Hand calculation
----------------

The predicted fall ratio at ss is checked against this calculation, made from the nfet_01v8 min rows of ``build/tau/probe/tt.csv`` and ``ss.csv`` step by step and apart from HELVA's code (the charge relation solved by Newton's method, q <- q - (q + ln q - r) / (1 + 1/q), from q = r - ln r):

========================================  ==========================  ==========================
Step                                      tt (1.80 V, 25 C)           ss (1.60 V, 100 C)
========================================  ==========================  ==========================
Vth(q=1), n, IS from the table            751.9942 mV, 1.4294,        751.3998 mV, 1.4076,
                                          4.5592e-7 A                 5.5303e-7 A
phi_t = kT/q                              25.6926 mV                  32.1556 mV
x = (VDD - Vth) / (n phi_t)               1.0480058 / 0.0367250       0.8486002 / 0.0452622
                                          = 28.5366                   = 18.7485
qS from qS + ln qS = x + 1                26.1510, 26.2682, 26.2682   16.7655, 16.9200, 16.9200
                                          (qS = 26.2682)              (qS = 16.9200)
qD from qD + ln qD = x + 1 - VDD/phi_t    e^-40.52 = 2.5e-18          e^-30.01 = 9.3e-14
qS^2 + 2 qS                               742.557                     320.128
Ion = IS (qS^2 + 2 qS)                    3.38546e-4 A                1.77040e-4 A
VDD / Ion                                 5316.85 ohm                 9037.49 ohm
========================================  ==========================  ==========================

The predicted ratio is 9037.49 / 5316.85 = 1.6998. The ``tau_fall_ss_hand`` row of ``signoff/helva.toml`` holds the bench's ``ratio_vth_is_fall_ss`` within 1% of it, from 1.6828 to 1.7168. When the probe's figures of nfet_01v8 min change (a new model library, or a change to the probe), this calculation must be made again from the new table, and the row's bounds moved with it. It was made again when each output edge of the effort chain got a transient of its own (commit 932ae89): the prediction takes nothing from the effort model, the probe's table of that run holds the same figures, and the ratio is 1.6998 again, while the measured fall ratio at ss stays 1.5823. In ``make signoff`` at 16b88de the bench printed 1.699783, and under the ``tau_vth_swapped`` fault 1.50364, which fails the row.

The row fails when the explanation takes the wrong device. With the nfet and pfet Vth exchanged, the fall ratio at ss takes pfet_01v8_hvt's Vth (735.9 mV at tt and 683.3 mV at ss) and comes out 1.5036, 11.5% below the hand value. The ``tau_vth_swapped`` fault plants exactly this exchange and must fail the row.

Running it
----------

.. code-block:: sh

   make tau                   # or target/release/helva tau

The command runs, at tt, ss and ff, the threshold probe, inv_2's effort sweep and the on-current deck, and then reads the probe's and the effort model's tables back, so the figures that it uses are those printed in the tables. After ``make probe effort`` every deck but the on-current one is in the cache. It writes into ``build/tau/``:

=====================  ===================================================================================
File                   Contents
=====================  ===================================================================================
``probe/CORNER.csv``   the probe's table, as ``helva probe`` writes it
``effort/CORNER.csv``  inv_2's effort table, with its misses, points, log and decks beside it
``tau.csv``            a row per edge and corner: the device's Vth(q=1), n and IS, both on-currents, tau,
                       the measured and predicted ratios, both errors, and which prediction is closer
=====================  ===================================================================================

Each error is the prediction's distance from the measured ratio over the measured change, (predicted - measured) / (measured - 1), so an error of -100% means that the prediction sees no change at all. Where tau changes by less than 0.1% the error is not given, because it has no meaning there. The command fails, and names the file and line, when a table lacks a device or inv_2's edge, holds a device that the probe gave no figures, or has a garbled row. inv_2's tau of an edge whose fit misses the hold-out bound is not in the effort table, so the explanation of that edge and corner cannot be made.

Sign-off
--------

The ``tau`` bench has no corner of its own, because one run compares the three corners, each with its own model section from the kit's library and not sign-off's header. Sign-off still starts it once for each corner, three at once, so the bench runs with ``--jobs 1``. Its decks share no cache entry with the probe and effort benches, whose decks carry sign-off's header, so in CI each of the three runs simulates the probe, inv_2's sweep and the on-current decks at three corners (52 s on two cores from an empty cache). It prints, for each edge (``rise``, ``fall``) and corner (``ss``, ``ff``), ``ratio_measured_EDGE_CORNER``, ``ratio_vth_is_EDGE_CORNER`` and ``ratio_current_EDGE_CORNER``, the errors ``error_vth_is_EDGE_CORNER_pct`` and ``error_current_EDGE_CORNER_pct``, and each prediction's worst error over the four, ``worst_error_vth_is_pct`` and ``worst_error_current_pct``. Only ``tau_fall_ss_hand`` is gated. The errors are reported and not gated: on a clean run they range from 4% to over 1000%, so no fixed bound would pass a clean run and fail a wrong one.

The on-current deck is compared with a second simulation in ``tests/tau.rs``. Two decks written by hand sweep the drain of each device at tt, with its source and bulk at its own rail and the gate fully on, and read the current at the drain. The test holds each within 0.2% of the operating point: nfet_01v8 min gives 2.9615e-4 A against 2.9614e-4 A, and pfet_01v8_hvt min 1.3373e-4 A against 1.3373e-4 A. The two devices differ by 55%, so exchanged devices or widths fail the test. Unit tests in ``src/effort/tau.rs`` read a table of both devices and both edges, every figure distinct, and check that each edge takes its own device, tau and current, in the explanation and in ``tau.csv``.
