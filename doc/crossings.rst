Range crossings
===============

The sign-off corners move every part of the process together: slow transistors with the low
supply, the cold end and slow passives, and fast transistors with the high supply, the hot end
and fast passives. The specification's ranges also allow them to part, so we ran each block's
shortest testbench once at four crossings of those ranges, outside CI. The crossings are
corners of ``signoff/crossings.toml``, which includes ``signoff/allif.toml`` (and with it the
locked limits) and adds only these four corners.

================  =======  ======  =======  ========  ========  ========
Corner            Process  vdd     temp     res       cap       hbt
================  =======  ======  =======  ========  ========  ========
slow_cold_typ     ss       1.08 V  -40 C    typical   typical   typical
fast_hot_low      ff       1.08 V  85 C     bcs       bcs       bcs
ss_passives_bcs   ss       1.08 V  -40 C    bcs       bcs       wcs
ff_passives_wcs   ff       1.32 V  85 C     wcs       wcs       bcs
================  =======  ======  =======  ========  ========  ========

The first crossing is slow and cold with typical passives, the second fast and hot at the low
supply, and the last two put the passives of one sign-off corner against the transistors of
the other. The macro has no bipolar device, so hbt simply follows the MOS side. In the bcs
corner rhigh is 25 % and rppd 10 % below typical, and in the wcs corner as much above, while
MIM moves by 10 %.

Running them
------------

``make -j 2 crossings`` runs every case as ``signoff sim signoff/crossings.toml BENCH --corner
NAME --out build/crossings/BENCH_NAME -j 1`` and keeps what it printed in
``build/crossings/BENCH_NAME.log``. It runs ``ota_gm``, ``bias``, ``pfd``, ``ringcheck``,
``tracking``, ``stability`` and ``imrr`` at each crossing and then ``pd``, which takes about
14 minutes a run at its 0.1 ns step. A run that fails or misses a row is logged, and the next
one still starts. Note that signoff takes ``--samples 0`` or at least two samples, and refused a
single one with "--samples 0, or 2 or more", so ``imrr`` runs two
mismatch samples at each crossing.

The system and start-up testbenches are not part of it. When these runs were made their
whole-macro transients still stopped in ngspice with 'timestep too small' (design notes, stops
in long transients); they now run through, but take about 20 minutes (start-up) and about an
hour (system) a run. ``pllstep`` and ``seqidd`` are
longer testbenches of blocks that ``stability`` and ``pd`` already run, and ``logic`` has no
analog corner.

Results
-------

Every figure below comes from ``make -j 2 crossings`` on 23 December 2026, on commit 6dc516c,
on the schematic (transistors with junction areas and estimated wire loads). The ``imrr`` runs
that signoff refused there were made on commit e578fb9, which changes only their sample count. The
circuits and testbenches are those of commit 06733fe. Figures are as the testbenches print
them, in the unit that their name carries and in SI units otherwise. A figure that one run
printed more than once is given as its range, and the two ``imrr`` samples are separated by a
slash. A figure with a row is marked met or missed against that row's limit. The sign-off holds
gm_lin and gm_lin_r11 at the slow corner alone and ipd at the fast corner alone, but here they
are held at every crossing, as ``signoff sim`` does.

====================================  =================================  ======================  =======================  =======================  ====================
Figure                                Row and limit                      slow_cold_typ           fast_hot_low             ss_passives_bcs          ff_passives_wcs
====================================  =================================  ======================  =======================  =======================  ====================
``ota_gm.devmax``                     none                               0.15307 to 2.1562       1.4978 to 2.4031         0.66075 to 2.6596        2.2654 to 3.4893
``ota_gm.vtune_gu_v``                 none                               0.68317                 0.86472                  0.68616                  0.87226
``ota_gm.gm0_us``                     none                               10                      10                       9.9994                   10
``ota_gm.gm_dev_pct``                 gm_lin, at most 3 %                0.15307, met            2.4031, met              0.66075, met             3.4893, missed
``ota_gm.gout_us``                    none                               0.59924                 0.91375                  0.6269                   0.82663
``ota_gm.vtune_gu_r11_v``             none                               0.6511                  0.78833                  0.65433                  0.79108
``ota_gm.gm_dev_r11_pct``             gm_lin_r11, at most 3 %            2.1562, met             1.4977, met              2.6596, met              2.2654, met
``ota_gm.gout_r11_us``                none                               0.63097                 0.90683                  0.66195                  0.81834
``bias.vcm_v``                        none                               0.56745                 0.53461                  0.57812                  0.50966
``bias.itail_a_ua``                   none                               6.5392                  6.2432                   7.3587                   4.8308
``bias.iload_a_ua``                   none                               4.7931                  4.7893                   5.435                    3.7495
``bias.itail_b_ua``                   none                               1.3083                  1.244                    1.4811                   0.96135
``bias.iload_b_ua``                   none                               0.96419                 0.96304                  1.0934                   0.75302
``bias.inbc_ua``                      none                               1.0745                  1.0497                   1.2161                   0.81244
``bias.idd_bias_ua``                  none                               31.226                  33.859                   35.394                   26.22
``bias.bias_us``                      none                               1.3896                  1.3254                   1.2922                   1.3937
``bias.a_on_11``                      none                               1                       1                        1                        1
``bias.b_on_11``                      none                               1                       1                        1                        1
``bias.a_on_01``                      none                               1                       1                        1                        1
``bias.b_on_01``                      none                               0                       0                        0                        0
``bias.a_on_10``                      none                               1                       1                        1                        1
``bias.b_on_10``                      none                               0                       0                        0                        0
``bias.a_on_00``                      none                               0                       0                        0                        0
``bias.ipd_bias_na``                  none                               0.04495                 16.401                   0.044894                 19.088
``bias.ramp_start_ok``                bias_ramp, at least 1              1, met                  1, met                   1, met                   1, met
``pfd.pfd_pd_ok``                     none                               1                       1                        1                        1
``pfd.pfd_ipd_na``                    none                               0.11048                 86.439                   0.11048                  106.33
``pfd.up_width``                      none                               6.7458e-10              4.3184e-10               6.7458e-10               3.0429e-10
``pfd.dn_width``                      none                               6.744e-10               4.3164e-10               6.7439e-10               3.0407e-10
``pfd.ref_delay``                     none                               4.2521e-09              2.946e-09                3.8071e-09               3.5359e-09
``pfd.cco_delay``                     none                               4.2521e-09              2.946e-09                3.8071e-09               3.5359e-09
``pfd.up_late_avg``                   none                               0.047084                0.046036                 0.047095                 0.055592
``pfd.dn_late_avg``                   none                               0.0029175               0.0018495                0.0029208                0.0015848
``pfd.up_early_avg``                  none                               0.0028641               0.0018281                0.002864                 0.0015732
``pfd.dn_early_avg``                  none                               0.047117                0.046057                 0.047112                 0.055612
``pfd.idd_zero``                      none                               -2.8896e-06             -3.371e-06               -2.7116e-06              -5.8019e-06
``pfd.late_max``                      none                               8.0254e-06              1.4951e-05               8.1615e-06               1.7026e-05
``pfd.late_min``                      none                               -5.3239e-06             -8.9974e-06              -4.887e-06               -9.9571e-06
``pfd.early_max``                     none                               9.4939e-06              1.878e-05                1.0376e-05               1.8978e-05
``pfd.early_min``                     none                               -4.7731e-06             -2.6199e-06              -4.7324e-06              -5.6243e-06
``pfd.lag_max``                       none                               1.08                    1.08                     1.08                     1.32
``pfd.lag_min``                       none                               1.08                    1.08                     1.08                     1.32
``pfd.lead_max``                      none                               1.08                    1.08                     1.08                     1.32
``pfd.lead_min``                      none                               1.08                    1.08                     1.08                     1.32
``pfd.fast_max``                      none                               7.0018e-06              1.8942e-05               1.1478e-05               2.0748e-05
``pfd.fast_min``                      none                               -4.4057e-06             -5.0895e-06              -5.9033e-06              -7.9848e-06
``pfd.pfd_reset_ns``                  none                               0.67458                 0.43184                  0.67458                  0.30429
``pfd.pfd_delay_ns``                  none                               4.2521                  2.946                    3.8071                   3.5358
``pfd.pfd_delay_cco_ns``              none                               4.2521                  2.946                    3.8071                   3.5358
``pfd.clean_late``                    pfd_late, at most 0                0, met                  0, met                   0, met                   0, met
``pfd.clean_early``                   pfd_early, at most 0               0, met                  0, met                   0, met                   0, met
``pfd.clean_locked``                  pfd_locked, at least 1             1, met                  1, met                   1, met                   1, met
``pfd.clean_fast``                    pfd_fast, at most 0                0, met                  0, met                   0, met                   0, met
``pfd.pfd_gain_late``                 none                               0.99939                 0.99985                  0.99956                  0.99986
``pfd.pfd_gain_early``                none                               1.0013                  1.0008                   1.0012                   1.0005
``pfd.pfd_gain_ok``                   none                               1                       1                        1                        1
``pfd.pfd_idd_ua``                    none                               2.8896                  3.371                    2.7116                   5.8019
``ringcheck.dpp``                     none                               0.030218 to 0.16523     0.044818 to 0.2813       0.014493 to 0.16126      0.14032 to 0.40382
``ringcheck.dlate``                   none                               0.027658 to 0.15604     0.041262 to 0.259        0.0114 to 0.15221        0.048666 to 0.31305
``ringcheck.cpp``                     none                               1.0804 to 1.087         1.08 to 1.0801           1.0808 to 1.0862         1.32 to 1.3201
``ringcheck.first_run_v``             none                               0                       0                        0                        0
``ringcheck.dead_points``             none                               0                       0                        1                        0
``ringcheck.dead_high_points``        ring_alive, at most 0              0, met                  0, met                   1, missed                0, met
``tracking.vtune_lock_v``             none                               0.681                   0.8072                   0.6725                   0.8779
``tracking.ring_gain_mhz_per_v``      none                               24.7                    12.562                   26.545                   9.768
``tracking.ratio_0``                  none                               1.0032                  0.99514                  1.0053                   1.0071
``tracking.ratio_1``                  none                               1.0006                  0.9942                   1.0022                   1.006
``tracking.ratio_2``                  none                               0.99863                 0.99343                  0.99951                  1.0052
``tracking.amplitude_mv``             none                               68.9                    95.7                     67.4                     134.4
``tracking.worst_dev_pct``            tracking, at most 1 %              0.318, met              0.657, met               0.535, met               0.705, met
``stability.ring_lock_01_v``          none                               0.681                   0.8072                   0.6725                   0.8779
``stability.ring_gain_01_mhz_per_v``  none                               24.7                    12.562                   26.545                   9.768
``stability.pm_cmfb_01_deg``          none                               56.05                   62.27                    55.4                     63.68
``stability.pll_crossover_01_khz``    none                               233.1                   140.4                    255.2                    111
``stability.pm_pll_01_deg``           none                               58.61                   56.29                    56.52                    60.34
``stability.ring_lock_11_v``          none                               0.6405                  0.7274                   0.6328                   0.7847
``stability.ring_gain_11_mhz_per_v``  none                               28.093                  15.116                   29.8                     12.233
``stability.pm_cmfb_11_deg``          none                               53.9                    58.25                    52.02                    60.34
``stability.pll_crossover_11_khz``    none                               261.9                   165.2                    283.3                    134.8
``stability.pm_pll_11_deg``           none                               57.61                   57.22                    55.68                    61.16
``stability.pm_min_deg``              stability, at least 45 deg         53.9, met               56.29, met               52.02, met               60.34, met
``imrr.vtune_lock_v``                 none                               0.6757 / 0.6892         0.7992 / 0.8143          0.6729 / 0.6826          0.8695 / 0.8865
``imrr.imrr_db``                      imrr, at least 25 dB               13.24 / 14.767, missed  26.189 / 26.144, met     27.209 / 21.352, missed  26.98 / 26.946, met
``imrr.imrr_fc_db``                   imrr_fc, at least 30 dB (stretch)  13.35 / 14.852, missed  29.846 / 29.718, missed  30.793 / 21.648, missed  30.652 / 30.561, met
``pd.ipd``                            none                               failed to run           7.2559e-07               failed to run            8.0426e-07
``pd.rail_pd``                        none                               failed to run           0.0015373                failed to run            0.0016845
``pd.pre_pd``                         none                               failed to run           1.08                     failed to run            1.32
``pd.prech_pd``                       none                               failed to run           1.08                     failed to run            1.32
``pd.ready_pd``                       none                               failed to run           4.7062e-06               failed to run            4.551e-06
``pd.ipd_ua``                         ipd, at most 1 uA                  failed to run           0.72559, met             failed to run            0.80426, met
``pd.rail_pd_v``                      none                               failed to run           0.0015373                failed to run            0.0016845
``pd.pre_pd_v``                       none                               failed to run           1.08                     failed to run            1.32
``pd.prech_pd_v``                     none                               failed to run           1.08                     failed to run            1.32
``pd.ready_pd_v``                     none                               failed to run           4.7062e-06               failed to run            4.551e-06
``pd.t_pd``                           none                               failed to run           6.0076e-07               failed to run            6.007e-07
``pd.t_rail``                         none                               failed to run           9.3389e-07               failed to run            9.2245e-07
``pd.t_rst``                          none                               failed to run           9.3407e-07               failed to run            9.2319e-07
``pd.rail_rst``                       none                               failed to run           0.97559                  failed to run            1.2068
``pd.rise_ns``                        none                               failed to run           333.14                   failed to run            321.75
``pd.rst_ns``                         none                               failed to run           333.31                   failed to run            322.49
``pd.rail_at_rst``                    none                               failed to run           0.90332                  failed to run            0.91421
``pd.pre_g_min``                      none                               failed to run           1.028                    failed to run            1.2535
``pd.ready_g_max``                    none                               failed to run           3.0553e-05               failed to run            3.3247e-05
``pd.pre_min``                        none                               failed to run           1.0797                   failed to run            1.32
``pd.ready_max``                      none                               failed to run           5.6672e-06               failed to run            5.5246e-06
``pd.pre_g_min_v``                    none                               failed to run           1.028                    failed to run            1.2535
``pd.ready_g_max_v``                  none                               failed to run           3.0553e-05               failed to run            3.3247e-05
``pd.powerup_ok``                     none                               failed to run           1                        failed to run            1
====================================  =================================  ======================  =======================  =======================  ====================

Misses and failures
-------------------

``imrr`` misses the 25 dB of row imrr at slow_cold_typ in both samples (13.24 and 14.77 dB)
and at ss_passives_bcs in its second sample (21.35 dB), and the stretch row imrr_fc misses
with it. In each of these three samples the operating point of both AC sweeps failed gmin and
source stepping and ngspice fell back to a transient operating point, while every sample that
met converged directly. In that fallback the coupler outputs did not settle at vcm: with the I
pins at 0.3 V and the Q pins at 0.9 V, the I pair sat 69 mV below the Q pair at slow_cold_typ
(sample 1) and 25 mV below it at ss_passives_bcs (sample 2), against less than 0.1 mV in the
converged first sample of ss_passives_bcs (operating points of the samples' filter decks, rerun
alone). The I and Q paths then run at different common modes. A rerun of the first slow_cold_typ
sample's deck with a nodeset at vcm on the coupler and ring nodes fell back in the same way and
gave 14.51 dB instead of 13.24 dB. The likely cause is therefore
the testbench's operating point rather than the filter, and the testbench does not notice the
fallback. The figures stand as missed until a run with a converged operating point shows
otherwise. At the sign-off slow corner both samples converged and gave 28.15 and 27.94 dB
(check runs, below).

``ringcheck`` at ss_passives_bcs counts one dead point above the first running one (row
ring_alive). With vtune at vdd (1.08 V) the ring swung only 11.4 mV from 4.7 us on, below the
testbench's 20 mV, and its swing was still falling, although the squarer still toggled. The
likely cause is the negative cell's fixed loss, two 1 MOhm rhigh resistors that are 25 % low in
the bcs corner, so the loss rises by a third while the cold slow devices give the least -g at
full ctl. The negative cell's own comment names this point (vtune at vdd, 1.08 V, slow) as the
edge of its amplitude loop, and at slow_cold_typ the same point held 27.7 mV, just above the
threshold. The loop locks near 0.67 V at this crossing, well away from that point.

``ota_gm`` at ff_passives_wcs gives 3.49 % of gm deviation over +-150 mV against 3 % (row
gm_lin). The unit tails are set by Vgs over an rppd resistor, which is 10 % high in the wcs
corner, and the bias testbench gives 4.83 uA of unit A tail here, 23 % below the 6.24 uA of
fast_hot_low with the same devices and temperature. The cell then needs a vtune of 0.872 V, the
highest of the four crossings, for its 10 uS, so the triode device degenerates the pair less
and the pair's own curve shows at +-150 mV. This is the likely cause. Range 11 stays at
2.27 %.

``pd`` failed to run at slow_cold_typ and ss_passives_bcs, and printed no figure. Dynamic and
true gmin stepping, source stepping and the transient operating point all failed, every node
not held by a source was NaN, and ngspice ended with 'Timestep too small; initial timepoint:
trouble with node "xdref.net1"', the inner node of the kit buffer that drives the ref pin. The same
failure occurs at the sign-off slow corner on the same commit (check runs, below), where the
sign-off never runs ``pd``, so it does not come from the crossings' passives. The likely cause
is the NaN from a device model at a resting logic node that the design notes describe (stops in
long transients), met here already in the operating point at ss and -40 C. The testbench's
comment says that its nodeset on the gated rail makes the slow corner converge, which no longer
holds.

imrr_fc, a stretch row, also misses at fast_hot_low (29.85 and 29.72 dB), as it did at the
sign-off fast corner in the last full sign-off run (29.87 dB, worst of 10 samples).

Every other row is met at every crossing. Note that at slow_cold_typ the tuning loop's AC in
``stability`` (both ranges) and the filter AC in ``tracking`` also fell back to a transient
operating point, so their figures there rest on the same kind of point as the failed ``imrr``
samples.

Run times
---------

The wall times below were taken on the shared 8-core machine, with two of these runs and
other work in parallel. They are over the budget (5 minutes a testbench run, 3 minutes an
``imrr`` sample, 1 minute an AC operating point) where marked.

===============  =============  =============  ===============  ===============
Testbench        slow_cold_typ  fast_hot_low   ss_passives_bcs  ff_passives_wcs
===============  =============  =============  ===============  ===============
ota_gm           7 s            6 s            8 s              6 s
bias             6 s            6 s            6 s              5 s
pfd              2.8 min        2.7 min        2.4 min          2.7 min
ringcheck        4.2 min        3.2 min        3.8 min          3.7 min
tracking         7.1 min, over  3.4 min        3.4 min          3.9 min
stability        7.8 min, over  4.1 min        4.7 min          4.9 min
imrr, 2 samples  9.4 min, over  3.7 min        6.7 min, over    4.4 min
pd               1.3 min        17.3 min       1.7 min          13.7 min
===============  =============  =============  ===============  ===============

Each fallback operating point took 1.5 to 2 minutes, over its budget, and ``pd`` is the known
exception at its 0.1 ns step. The failed ``pd`` runs stopped in their operating point.

Check runs
----------

To tell the crossings' failures from the corner's, two runs were made outside ``make
crossings`` at the sign-off slow corner, through ``signoff/allif.toml`` on commit e578fb9 and
the same day. ``pd`` failed in its operating point exactly as above. ``imrr`` with two samples
converged in both and gave 28.15 and 27.94 dB (imrr_fc 31.70 and 31.11 dB).

Rerun with settled operating points
-----------------------------------

After the AC decks started from a settled transient, we ran the listed misses again with
``make -j 3 crossing-imrr.slow_cold_typ crossing-imrr.ss_passives_bcs
crossing-ringcheck.ss_passives_bcs`` on commit 8d4ab35 (schematic, two imrr samples each).

================================  ===============  ====================================
Case                              Sample 1         Sample 2
================================  ===============  ====================================
imrr, slow_cold_typ               27.54 dB, met    failed: the ring's frequency moved
                                  (imrr_fc 30.77)  0.275 % within its timing window
imrr, ss_passives_bcs             26.98 dB, met    failed: the ring gave no whole cycle
                                  (imrr_fc 30.21)  at one of the lock search's vtunes
ringcheck, ss_passives_bcs        1 dead point (vtune 1.08 V), as before
================================  ===============  ====================================

The settled start turned the first samples into passes, so the earlier misses were the
operating point's. The second samples now fail in the lock search instead. At ss_passives_bcs
that is the ring stopping at high vtune, the same dead point as ringcheck shows. At
slow_cold_typ the ring had not settled within the bench's window. Neither is mended yet.

The drawn core at the supply and temperature crossings
------------------------------------------------------

The sign-off corners of ``signoff/core.toml`` are tt, slow and fast as above, and tt and ss at
1.32 V and 85 C (tt_hot_high, ss_hot_high), which it adds because the tuned centre sits lowest
there. ``make -j 4 core-crossings`` runs ``core_fc`` once at the other eight crossings of the
supply (1.08 and 1.32 V) and temperature (-40 and 85 C) ranges for tt, ss and ff, as corners of
``signoff/core_crossings.toml``, which includes ``signoff/core.toml``: typical passives with
tt, wcs with ss and bcs with ff, as at the sign-off corners. Each run tunes the extracted core
twice, on the extraction as given (row fc_core) and on a copy with its transistors at
pre_layout=1 (row fc_core_gatecap; design notes, centre after tuning at the supply and
temperature crossings), both against 3.969 to 4.215 MHz.

The crossings come from ``make -j 4 core-crossings`` on 25 December 2026, on commit 376be72,
which ran beside a CI run, so eight to twelve runs shared the eight cores; the five corners of
core.toml come from the CI run of the same commit. Figures are as ``core_fc`` prints them:
the lock vtune in V and the centre in MHz.

==============  =======  ======  ======  =========  ========  ==================  ========  ==================
Corner          Process  vdd     temp    Passives   Lock      fc_core             Lock      fc_core_gatecap
==============  =======  ======  ======  =========  ========  ==================  ========  ==================
tt              tt       1.2 V   27 C    typical    0.7527    4.0076, met         0.7595    4.0980, met
slow            ss       1.08 V  -40 C   wcs        0.6863    3.9948, met         0.6906    4.0747, met
fast            ff       1.32 V  85 C    bcs        0.8317    3.9972, met         0.8414    4.1001, met
tt_hot_high     tt       1.32 V  85 C    typical    0.8836    3.9849, met         0.8936    4.0768, met
ss_hot_high     ss       1.32 V  85 C    wcs        0.9367    3.9645, missed      0.9468    4.0472, met
tt_cold_low     tt       1.08 V  -40 C   typical    0.6447    4.0287, met         0.6490    4.1174, met
tt_hot_low      tt       1.08 V  85 C    typical    0.8580    3.9999, met         0.8683    4.0936, met
tt_cold_high    tt       1.32 V  -40 C   typical    0.6646    4.0116, met         0.6688    4.0986, met
ss_hot_low      ss       1.08 V  85 C    wcs        0.9085    3.9811, met         0.9190    4.0656, met
ss_cold_high    ss       1.32 V  -40 C   wcs        0.7092    3.9761, met         0.7134    4.0545, met
ff_cold_low     ff       1.08 V  -40 C   bcs        0.6054    4.0786, met         0.6098    4.1791, met
ff_hot_low      ff       1.08 V  85 C    bcs        0.8075    4.0113, met         0.8174    4.1161, met
ff_cold_high    ff       1.32 V  -40 C   bcs        0.6231    4.0624, met         0.6274    4.1607, met
==============  =======  ======  ======  =========  ========  ==================  ========  ==================

On the extraction as given, only ss_hot_high misses, 0.12 % under the window. On the copy at
pre_layout=1 every corner is met, from 4.047 MHz (ss_hot_high) to 4.179 MHz (ff at -40 C and
1.08 V), that is 1.9 % and 0.9 % of 4.092 MHz inside the window's edges. The centre is lowest with slow devices at
85 C, highest with fast devices and bcs MIM at -40 C, and the supply moves it least.
