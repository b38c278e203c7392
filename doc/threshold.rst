Threshold probe
===============

The threshold probe extracts the threshold voltage Vth, the slope factor n and the specific current IS of the four sky130 devices that the cells use, by the gm/ID methods of *Correction of the errors due to the non zero drain-to-source voltage in the gm/ID based Vth extraction methods* (Fajardo and Galup-Montoro, sections III to V). Each device is simulated at two geometries, at the three corners of the specification.

======  ==============  ===============  =============
Name    W nfet (um)     W pfet (um)      L (um)
======  ==============  ===============  =============
long    32              32               3.2
min     0.65            1.0              0.15
======  ==============  ===============  =============

The devices are nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_hvt. The corners are tt (1.80 V, 25 C), ss (1.60 V, 100 C) and ff (1.95 V, -40 C), read from ``kit/sky130hd.toml``.

Running the probe
-----------------

``make`` builds HELVA and runs the probe at all three corners. You can run one corner on its own::

    target/release/helva probe --corner tt

The probe writes ``build/probe/CORNER.csv`` with a row per device, geometry and drain voltage, and prints every figure as ``name = value``. A normal run ends each corner with a summary table: Vth four ways at the first and last drain voltage (uncorrected and corrected), the three spread ratios, and the verdict of each device and geometry against the specification's limit of 0.999, or the reason why it has no figures. With ``--header FILE`` the deck includes a sign-off header in place of the kit's model library, which is how the ``probe`` bench of ``signoff/helva.toml`` runs it. The header must set the corner's temperature, and its ``vdd`` parameter where it sets one. ``--jobs N`` limits the number of parallel ngspice runs.

Deck and measurement
--------------------

One deck per corner holds all eight devices (``decks/probe.sp``). A single gate source is swept from 0.3 V on the off side of zero to VDD in 1 mV steps, once for each drain voltage of the paper's sweep (0.1, 10, 20, 30, 40 and 50 mV). The pfets see the gate and drain voltages negated through controlled sources, so that every result is a magnitude on the same sweep axis.

The drain current is taken at the source terminal, through a 0 V source in series with each device's source. Because the source is at the bulk potential, neither the drain junction nor ngspice's gmin carries current there. At the drain terminal the same device shows a floor of 1.3e-16 A at VDS = 0.1 mV with the default gmin, and 3.0e-17 A with gmin = 1e-18, which is the drain junction's own conductance of about 3e-13 S. gm is the device's operating-point value (``@m...[gm]``).

Every figure is found by ``meas`` inside the deck and read back from its printed measures:

* The normalising window starts where ID reaches 100 times its value at the off end of the sweep. The normalising value is the greatest gm/ID in that window.
* Vth(q=1) and Vth(q=0.5) are the gate voltages where the normalised gm/ID falls through its criterion after the maximum, interpolated linearly between sweep points.
* The peak of -d(gm/ID)/dVG is the grid minimum of the first difference of gm/ID, refined to the rising zero crossing of the second difference.
* The gm check is the worst relative difference between the operating-point gm and the difference of ID, from Vth(q=0.5) - 100 mV to Vth(q=1) + 100 mV.

Each device's measures run in stages, and each stage sets a flag that the deck prints (``turnon``, ``inside``, ``falls``, ``rises``, ``offok``, ``searched`` and ``peaked``). A stage whose flag is 0 takes no measure, so one device that has no window, no crossing or no peak never stops the deck, and the other devices still report. Note that ngspice's ``min`` and ``max`` over an empty interval return 0 without an error, which is why nothing is measured between a maximum at the on end and the on end itself.

Weak-inversion plateau
~~~~~~~~~~~~~~~~~~~~~~

With the floor removed, gm/ID of a BSIM4 device rises monotonically towards the off end and approaches 1/(n phi_t), so its window maximum usually sits at the window's low end. Whether that maximum is the plateau is judged by its effect on Vth. Where gm/ID is higher anywhere below the window than in it, the corrected crossings are taken a second time with that higher value as the normaliser. The window maximum counts as the plateau when neither corrected Vth(q=1) nor Vth(q=0.5) moves by more than 1 mV (``plateau_shift_mv`` in the kit file). A device fails the test where Vth moves by more, where gm/ID below the window is so high that the curve never reaches the corrected levels, or where the maximum lies at the on end of the sweep. It then prints no figures. Its CSV row says ``no_plateau`` with the reason, the log says why, and the other devices of the deck still report.

On the reported devices the second normaliser moved Vth by at most 0.36 mV (ss). Starting the sweep at 0.45 V instead of 0.3 V on the off side moved no reported Vth at ss by more than 0.26 mV.

Criteria and their corrections
------------------------------

The criteria follow from the ACM unified charge control relation at each end of the channel,

.. math::

   q + \ln q = \frac{V_P - V}{\phi_t} + 1,

where q is the inversion charge normalised to its pinch-off value and V is the source or drain voltage. Subtracting the two ends gives the drain charge for a given source charge, with v_D = V_DS / phi_t,

.. math::

   q_D e^{q_D} = q_S e^{q_S} e^{-v_D}, \qquad q_D = W\!\left(q_S e^{q_S - v_D}\right).

The drain current is I_D = I_S (i_f - i_r) with i = q^2 + 2q, and dq/dV_G = q / (n phi_t (1 + q)). Hence g_m = 2 I_S (q_S - q_D) / (n phi_t), and

.. math::

   \frac{g_m}{I_D} = \frac{2}{n \phi_t (2 + q_S + q_D)}.

Its weak-inversion maximum is 1/(n phi_t), so the normalised gm/ID is 2/(2 + q_S + q_D). Setting q_S to the criterion gives the corrected levels:

============  ==========================================  ========================
Criterion     Corrected level                             Level as VDS vanishes
============  ==========================================  ========================
q=1           2 / (3 + W(e^(1 - v_D)))                    0.5
q=0.5         2 / (2.5 + W(0.5 e^(0.5 - v_D)))            2/3
============  ==========================================  ========================

At V_DS = phi_t / 2 the q=1 level is 0.5310 with q_D = 0.766, the check point of *Interrelations between Threshold Voltage Definitions and Extraction Methods* (Schneider et al., section 4). The levels are computed in Rust with the Lambert W function of the ``lambert_w`` crate and written into the deck for each drain voltage. Note that the text copy of the first paper prints (9) as [n phi_t (1 + q_S + q_D)]^-1, which does not reach 1/(n phi_t) in weak inversion. The form above is the one that its (10) normalises.

Peak shift
~~~~~~~~~~

Differentiating gm/ID once more gives

.. math::

   -\frac{d}{dV_G}\frac{g_m}{I_D} = \frac{2}{(n\phi_t)^2}\,
   \frac{q_S/(1+q_S) + q_D/(1+q_D)}{(2 + q_S + q_D)^2}.

At vanishing VDS this is proportional to q/(1+q)^3, whose maximum lies at q = 0.5. With VDS the maximum moves to a source charge q_S* above 0.5. The gate voltage follows from the source end of the charge relation, V_G - Vth = n phi_t [(q_S - 0.5) + ln(q_S / 0.5)], so the peak lies above Vth(q=0.5) by

.. math::

   \Delta V_G = n\phi_t \left[\ln(2 q_S^*) + q_S^* - 0.5\right].

Equation (14) of the first paper approximates the peak charge as q_S* = (sqrt(1 + 16 / (1 + e^(-2 v_D / 3))) - 1) / 4, which turns the shift into its printed form

.. math::

   \Delta V_G = n\phi_t\left[\ln 0.5 + \ln\!\left(\sqrt{1+\tfrac{16}{1+e^{-2v_D/3}}}-1\right) + 0.25\left(\sqrt{1+\tfrac{16}{1+e^{-2v_D/3}}}-3\right)\right].

The text copy has e^(+2 V_D / 3 phi_t) in both roots. That sign gives q_S* below 0.5 and a negative shift, while Table 4 of the paper shows the peak moving up with VDS. With the minus sign, dVG(0) = 0 because the root is then 3, and with n = 1.177 from (19) at 27 C the form gives 3.69, 6.93 and 14.07 mV at 10, 20 and 50 mV, which is Table 4's shift column. The corrected peak is Vth = V_G,peak - dVG, with n from the probe's own weak-inversion maximum.

Several kit devices have two maxima of -d(gm/ID)/dVG of nearly equal height, and the greater one can change with VDS. The peak is therefore searched over the whole window only at the first drain voltage. At each later one it is searched within 25 mV of the previous peak, so that one maximum is followed. That band is more than three times the largest step of the exact ACM shift between two drain voltages of the sweep (7.5 mV at n = 1.55, the largest slope factor of the kit's devices). Where the grid minimum lands on the edge of that band, the peak has been lost, and the device prints no peak figures while its gm/ID figures stand.

Equation (14) is an approximation. On an ACM curve at constant n (n = 1.3, 25 C), which ngspice solves from the charge relation in ``tests/criteria.rs``, the peak moved by 12.2 mV at 20 mV and 26.4 mV at 50 mV, while (14) gives 7.7 and 15.5 mV. The corrected crossings of the same curve returned the exact Vth(q=1) and Vth(q=0.5) within 0.001 mV at every drain voltage.

The ACM solver gives the exact shift in closed form, as the maximum of the paper's equation (5) on a constant-n curve (see the ACM solver guide). The shift is n phi_t times a function of v_D alone, so the ratio of (14) to it does not depend on n. At each corner temperature of the probe, (14) has the sign of the exact shift at every drain voltage of the sweep, and reaches only part of it:

===========  ==========  ==========  ==========
VDS (mV)     tt (25 C)   ss (100 C)  ff (-40 C)
===========  ==========  ==========  ==========
10           0.647       0.651       0.641
20           0.627       0.635       0.616
50           0.589       0.595       0.599
===========  ==========  ==========  ==========

These ratios come from ``probe_shift_has_the_sign_of_the_exact_one_and_falls_short`` in ``tests/acm.rs``. The probe's dVG therefore under-corrects the peak by 35% to 41% of the true shift, and its corrected peak stays above Vth(q=0.5). On the solver's constant-n curves this leaves a corrected peak spread of 0.41 times the uncorrected one, which is the ratio that a peak row of the probe would show on a device that follows the constant-n ACM model exactly.

Figures
-------

For each device, geometry and method, the spread of Vth over the drain sweep is the greatest minus the least value, uncorrected and corrected. The specification requires the ratio of corrected to uncorrected spread to stay below 1.

==================================  ===========================================================
Figure                              Meaning
==================================  ===========================================================
spread_ratio_METHOD_DEVICE_GEOM     corrected over uncorrected spread (METHOD q1, q05 or peak)
spread_uncorrected_..._mv           greatest minus least Vth over the sweep
spread_corrected_..._mv             the same for the corrected Vth
vth_METHOD_DEVICE_GEOM_mv           corrected Vth at VDS = 0.1 mV
n_DEVICE_GEOM                       1 / (phi_t (gm/ID)max) at VDS = 0.1 mV
is_DEVICE_GEOM_na                   ID at Vth(q=1) over (i_f - i_r) with q_S = 1, at VDS = 0.1 mV
qid_DEVICE_GEOM                     the drain charge q_D used for IS
gap_DEVICE_GEOM_mv                  Vth(q=1) - Vth(q=0.5) at VDS = 0.1 mV
gap_acm_DEVICE_GEOM_mv              the ACM value of that gap, 1.193 n phi_t
gm_error_DEVICE_GEOM                worst relative difference of the gm check
==================================  ===========================================================

Each kind of figure is compared at one point with a second simulation or a hand calculation in ``tests/probe.rs``. For nfet_01v8 long at tt an operating point at the extracted Vth(q=1) gives a normalised gm/ID of 0.49997, and one at Vth(q=0.5) gives 0.66658. n from an operating point deep in weak inversion is 1.4250 against the probe's 1.4244, and IS recomputed from the drain current at Vth(q=1) agrees within 0.01%. The gm check is itself the comparison of two methods, and a difference of two operating points 1 mV apart agrees with the operating-point gm within 0.1%.

Results
-------

The tables below come from ``make`` (``helva probe`` at tt, ss and ff) at commit 0eed895, and were written by ``doc/probe_tables.py`` from its ``build/probe`` files. The sign-off bench printed the same spread ratios. Vth is the corrected value at VDS = 0.1 mV. "none" marks a device with no weak-inversion plateau at that corner, and "no peak" one whose peak was lost.

=============  ========  ======  ======  ========  ===========  ==============  =======
Device         Geometry  Method  Corner  Vth (mV)  Spread (mV)  Corrected (mV)  Ratio
=============  ========  ======  ======  ========  ===========  ==============  =======
nfet_01v8      long      q1      tt      596.7     30.8         3.1             0.101
nfet_01v8      long      q1      ss      575.2     30.2         4.0             0.132
nfet_01v8      long      q1      ff      614.9     32.3         3.1             0.097
nfet_01v8      long      q05     tt      538.1     40.9         8.4             0.205
nfet_01v8      long      q05     ss      502.4     42.7         8.9             0.208
nfet_01v8      long      q05     ff      565.5     38.7         4.5             0.116
nfet_01v8      long      peak    tt      576.9     26.6         9.7             0.363
nfet_01v8      long      peak    ss      552.5     21.6         3.4             0.157
nfet_01v8      long      peak    ff      598.4     34.6         19.3            0.558
nfet_01v8      min       q1      tt      752.0     32.0         13.7            0.429
nfet_01v8      min       q1      ss      751.4     28.4         9.6             0.337
nfet_01v8      min       q1      ff      754.0     35.6         33.7            0.946
nfet_01v8      min       q05     tt      678.5     31.1         28.1            0.902
nfet_01v8      min       q05     ss      674.0     33.7         13.8            0.408
nfet_01v8      min       q05     ff      677.1     18.8         43.6            2.319
nfet_01v8      min       peak    tt      722.3     58.5         41.5            0.709
nfet_01v8      min       peak    ss      723.3     35.0         17.0            0.485
nfet_01v8      min       peak    ff      661.7     23.9         39.9            1.671
pfet_01v8      long      q1      tt      939.4     91.7         109.0           1.190
pfet_01v8      long      q1      ss      861.1     60.5         38.1            0.630
pfet_01v8      long      q1      ff      1006.5    129.5        158.2           1.221
pfet_01v8      long      q05     tt      786.0     2.9          51.4            17.698
pfet_01v8      long      q05     ss      730.2     14.3         49.2            3.449
pfet_01v8      long      q05     ff      828.9     0.3          46.2            169.755
pfet_01v8      long      peak    tt      743.9     3.1          17.9            5.756
pfet_01v8      long      peak    ss      688.5     14.6         30.5            2.087
pfet_01v8      long      peak    ff      794.7     0.3          13.6            44.922
pfet_01v8      min       q1      tt      none
pfet_01v8      min       q1      ss      none
pfet_01v8      min       q1      ff      none
pfet_01v8      min       q05     tt      none
pfet_01v8      min       q05     ss      none
pfet_01v8      min       q05     ff      none
pfet_01v8      min       peak    tt      none
pfet_01v8      min       peak    ss      none
pfet_01v8      min       peak    ff      none
nfet_01v8_lvt  long      q1      tt      447.1     34.0         2.6             0.075
nfet_01v8_lvt  long      q1      ss      434.9     31.0         2.6             0.084
nfet_01v8_lvt  long      q1      ff      456.7     39.3         11.3            0.289
nfet_01v8_lvt  long      q05     tt      389.0     36.1         12.0            0.332
nfet_01v8_lvt  long      q05     ss      370.5     37.6         4.0             0.106
nfet_01v8_lvt  long      q05     ff      397.6     26.9         30.6            1.138
nfet_01v8_lvt  long      peak    tt      425.2     48.2         34.1            0.708
nfet_01v8_lvt  long      peak    ss      411.5     34.4         19.2            0.559
nfet_01v8_lvt  long      peak    ff      390.3     30.6         43.3            1.416
nfet_01v8_lvt  min       q1      tt      704.5     22.1         12.8            0.578
nfet_01v8_lvt  min       q1      ss      733.8     21.8         15.0            0.686
nfet_01v8_lvt  min       q1      ff      669.0     23.3         11.6            0.498
nfet_01v8_lvt  min       q05     tt      640.8     31.4         9.5             0.303
nfet_01v8_lvt  min       q05     ss      654.6     32.6         10.4            0.319
nfet_01v8_lvt  min       q05     ff      616.2     29.8         11.3            0.377
nfet_01v8_lvt  min       peak    tt      681.5     16.6         2.3             0.136
nfet_01v8_lvt  min       peak    ss      708.3     13.4         6.0             0.453
nfet_01v8_lvt  min       peak    ff      649.5     23.3         6.5             0.280
pfet_01v8_hvt  long      q1      tt      1059.7    58.5         10.0            0.170
pfet_01v8_hvt  long      q1      ss      1002.8    45.9         4.1             0.089
pfet_01v8_hvt  long      q1      ff      1109.5    79.3         85.5            1.078
pfet_01v8_hvt  long      q05     tt      962.2     34.0         42.4            1.250
pfet_01v8_hvt  long      q05     ss      912.5     48.5         16.0            0.329
pfet_01v8_hvt  long      q05     ff      991.5     6.4          49.1            7.612
pfet_01v8_hvt  long      peak    tt      935.1     30.2         46.6            1.543
pfet_01v8_hvt  long      peak    ss      no peak
pfet_01v8_hvt  long      peak    ff      955.5     6.1          20.9            3.437
pfet_01v8_hvt  min       q1      tt      735.9     89.3         119.3           1.335
pfet_01v8_hvt  min       q1      ss      683.3     61.2         50.3            0.823
pfet_01v8_hvt  min       q1      ff      790.7     117.6        167.1           1.421
pfet_01v8_hvt  min       q05     tt      570.9     2.2          55.1            25.576
pfet_01v8_hvt  min       q05     ss      538.1     12.6         53.4            4.252
pfet_01v8_hvt  min       q05     ff      605.2     2.1          51.7            24.862
pfet_01v8_hvt  min       peak    tt      526.2     3.7          19.3            5.198
pfet_01v8_hvt  min       peak    ss      491.1     13.1         29.8            2.270
pfet_01v8_hvt  min       peak    ff      568.7     2.7          16.9            6.175
=============  ========  ======  ======  ========  ===========  ==============  =======

=============  ========  ======  =====  =======  ========  ============  ============
Device         Geometry  Corner  n      IS (nA)  Gap (mV)  ACM gap (mV)  gm check (%)
=============  ========  ======  =====  =======  ========  ============  ============
nfet_01v8      long      tt      1.424  1747.6   58.7      43.7          0.16
nfet_01v8      long      ss      1.426  2003.4   72.8      54.7          0.13
nfet_01v8      long      ff      1.424  1412.7   49.4      34.1          0.21
nfet_01v8      min       tt      1.429  455.9    73.5      43.8          2.73
nfet_01v8      min       ss      1.408  553.0    77.4      54.0          2.17
nfet_01v8      min       ff      1.489  351.8    76.9      35.7          3.51
pfet_01v8      long      tt      1.239  78.0     153.4     38.0          0.07
pfet_01v8      long      ss      1.240  187.5    130.9     47.6          0.06
pfet_01v8      long      ff      1.239  23.1     177.6     29.7          0.10
pfet_01v8      min       tt      none
pfet_01v8      min       ss      none
pfet_01v8      min       ff      none
nfet_01v8_lvt  long      tt      1.184  1114.2   58.1      36.3          0.13
nfet_01v8_lvt  long      ss      1.185  1459.0   64.4      45.5          0.10
nfet_01v8_lvt  long      ff      1.184  737.1    59.1      28.4          0.16
nfet_01v8_lvt  min       tt      1.541  716.5    63.6      47.2          3.79
nfet_01v8_lvt  min       ss      1.516  732.4    79.2      58.2          2.74
nfet_01v8_lvt  min       ff      1.564  635.6    52.8      37.5          5.02
pfet_01v8_hvt  long      tt      1.377  224.6    97.5      42.2          0.09
pfet_01v8_hvt  long      ss      1.378  398.9    90.3      52.9          0.09
pfet_01v8_hvt  long      ff      1.376  101.7    118.0     33.0          0.11
pfet_01v8_hvt  min       tt      1.310  29.3     165.0     40.2          0.98
pfet_01v8_hvt  min       ss      1.301  63.3     145.2     49.9          0.83
pfet_01v8_hvt  min       ff      1.321  10.0     185.5     31.7          1.25
=============  ========  ======  =====  =======  ========  ============  ============

Findings
~~~~~~~~

The correction works for the long nfets, whose q=1 ratios lie between 0.07 and 0.29 at every corner. It fails for most pfet rows, which stand on the pending list with their ratios. The normalised gm/ID of the pfets has a shoulder that hardly moves with VDS (pfet_01v8 long at tt moves its uncorrected Vth(q=0.5) by only 2.9 mV over the sweep), so the corrected levels slide along it. The gap between Vth(q=1) and Vth(q=0.5) shows the same thing: it is 1.3 to 2.2 times the ACM value for the nfets and 1.7 to 6.0 times for the pfets.

At ff, -d(gm/ID)/dVG of nfet_01v8 min and nfet_01v8_lvt long has two maxima of nearly equal height (for nfet_01v8_lvt long at VDS = 10 mV, 112.6 per V^2 at 0.385 V and 117.3 at 0.475 V). Followed from 0.1 mV, the tracked maximum moves against the correction, and both peak rows miss at ff. pfet_01v8_hvt long loses its peak at ss, where it moves by more than 25 mV between 0.1 and 10 mV.

The gm check is below 0.25% for the long devices, 0.8% to 1.3% for pfet_01v8_hvt min and 2.2% to 5.0% for the minimum-length nfets, whose operating-point gm and the difference of the source current disagree by that much.

pfet_01v8 min has no weak-inversion plateau at any corner. Its gm/ID below the window exceeds the window maximum by 0.65% at tt, 4.17% at ss and 0.05% at ff, and normalising to that moves its Vth by 20.2, 48.4 and 7.1 mV.
