Tau explanation results
=======================

These figures come from ``helva tau`` at commit 458a4fb, run from an empty cache on two cores (``taskset -c 2,3 ... --jobs 2``), which took 52 s. The tables were written by ``doc/tau_tables.py`` from its ``tau.csv``, and a second run from the cache of the earlier flow gave the same file. The CI run of commit f6892bc on two cores, whose code gives the same figures, wrote the same ``tau.csv`` from sign-off's ``tau`` bench, which printed ``ratio_vth_is_fall_ss`` = 1.699783, so the ``tau_fall_ss_hand`` row passed. The method and the hand calculation are in the tau explanation's guide.

Once each output edge of the effort chain had a transient of its own (commit 932ae89), ``helva tau`` at that commit, from the cache of its own ``helva effort`` run, gave the same tables but for the measured falling ratio at ff, 0.6485 before and 0.6484 after, because inv_2's tau moved by at most 0.0003 ps (17.4915 to 17.4917 ps falling at tt, 27.6769 to 27.6772 ps at ss). The Vth and IS prediction comes from the probe alone and did not move, so the bench printed ``ratio_vth_is_fall_ss`` = 1.699783 again, and the hand calculation behind ``tau_fall_ss_hand`` gives 1.6998 again.

Inputs
------

Vth(q=1), n and IS are the probe's, at its first drain voltage. Both on-currents are at abs(VGS) = abs(VDS) = VDD, and tau is inv_2's from the effort model.

====  ======  =============  =============  ======  =========  ============  ===========  ========
Edge  Corner  Device         Vth(q=1) (mV)  n       IS (A)     Ion ACM (uA)  Ion op (uA)  tau (ps)
====  ======  =============  =============  ======  =========  ============  ===========  ========
rise  tt      pfet_01v8_hvt  735.9          1.3098  2.9313e-8  26.8          133.7        25.81
rise  ss      pfet_01v8_hvt  683.3          1.3010  6.3271e-8  27.6          85.2         35.59
rise  ff      pfet_01v8_hvt  790.7          1.3214  1.0001e-8  17.6          159.8        24.00
fall  tt      nfet_01v8      752.0          1.4294  4.5592e-7  338.6         296.1        17.49
fall  ss      nfet_01v8      751.4          1.4076  5.5303e-7  177.0         172.9        27.68
fall  ff      nfet_01v8      754.0          1.4889  3.5181e-7  517.4         457.4        11.34
====  ======  =============  =============  ======  =========  ============  ===========  ========

Ratios against tt
-----------------

Each error is (predicted - measured) / (measured - 1), the prediction's distance from the measured ratio as a share of the measured change.

====  ======  ========  ==========  ========  ==========  ======  =======
Edge  Corner  Measured  Vth and IS  Error     On-current  Error   Closer
====  ======  ========  ==========  ========  ==========  ======  =======
rise  ss      1.3787    0.8617      -136.5%   1.3948      +4.3%   current
rise  ff      0.9299    1.6492      -1025.9%  0.9066      +33.2%  current
fall  ss      1.5823    1.6998      +20.2%    1.5222      -10.3%  current
fall  ff      0.6484    0.7089      -17.2%    0.7014      -15.1%  current
====  ======  ========  ==========  ========  ==========  ======  =======

What the explanation accounts for
---------------------------------

On falling outputs the Vth and IS explanation gets the direction and most of the size of the change: it is 20% high at ss and 17% low at ff, against 10% and 15% low for the nfet's own on-current. The ACM on-current of nfet_01v8 min lies 2 to 14% above its operating point at every corner, so the three probe figures describe the nfet at full drive fairly well. Its Vth(q=1) hardly moves (752.0, 751.4 and 754.0 mV), because the slow process and the 100 C of ss, and the fast process and the -40 C of ff, nearly cancel. The change of falling delays at these corners is therefore carried by IS, n, the thermal voltage and the supply, and not by Vth.

On rising outputs it fails. It predicts the pull-up faster at ss and slower at ff, where both measured changes go the other way. The ACM on-current of pfet_01v8_hvt min is 3 to 9 times below its operating point (26.8 against 133.7 uA at tt), and the probe's IS of that device changes by factors of 2.16 at ss and 0.34 at ff from tt. These figures come from weak and moderate inversion, where the threshold probe finds the pfets' normalised gm/ID on a shoulder and their Vth(q=1) to Vth(q=0.5) gap several times the ACM value, so they do not carry over to full drive. The operating point of the same device follows the measured ratio within 4% of the change at ss and 33% at ff, where tau changes by only 7%.

What it does not account for is the rest of the change that even the on-current leaves: 10 to 15% on falling outputs and up to 33% on rising ones. The model holds the load capacitance the same at every corner, and every edge passes through currents below full gate drive, so neither a change of the cells' capacitances nor of their currents during the edge is in either prediction.
