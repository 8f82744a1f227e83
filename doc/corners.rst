Corner studies
==============

These studies cover the spread of the DEM-averaged ratio over mismatch and the behaviour of the core at crossed
corners of process, supply and temperature. They run outside CI, from the configurations and benches in corners/
and the make targets ``sensitivity`` and ``crossed``. Every figure below comes from schematic simulations with the
wire loads of the schematics, except where a run is said to use the extracted core (unit_array and npn_pair from
their layout, the other leaves from their schematics). Each figure names the run that gave it, on one ngspice thread
a run, and the commands of the runs are listed in section 7.

1 Mismatch margin
-----------------

1.1 Mechanism
~~~~~~~~~~~~~

DEM cancels the mismatch of the unit sources themselves. What it leaves is any change of a unit's current with the
side that it feeds, so the averaged ratio error is close to the mean over the seven units of
(I_S6 - I_S1)/I_unit, where I_S1 and I_S6 are the unit's currents through its S1 and S6 switches. At slow_cold the
sensitivity bench gives -0.00540% for the ratio from seven operating points and -0.00646% for that mean (run
SENS-10, schematic of the design as it is, with ten npn13G2 a side), both from the 43 mV between VBE2 and VBE1. On
the first cut, with two npn13G2 a side, the same bench gave -0.00854% and -0.00871% (run SENS-1). The larger pair
makes most of the difference. The same deck on the present schematic with the pair cut back to two a side gives
-0.00816% and -0.00833% (run SENS-D2). The pair of ten a side sits 39 mV lower and leaves 37 mV more across the
switches (run PS-8), and a switch further into saturation passes less of the step between the sides to the unit
drain, which fits the smaller error.

Two paths turn mismatch into such a difference. An on switch conducts in weak to moderate inversion with its gate at
VCAS, so an offset of its threshold moves the unit drain by the same amount, and the unit's output conductance turns
this into a current step for as long as the unit feeds that side. The transitions add to it, because the drain
capacitance is charged on one side and discharged on the other, and the current is shared unevenly while both
switches conduct. The second path is the driver. Its release is timed by the hold inverter (MHOLDP, MHOLDN), which
switches on the slow ramp that MDELAYP and MDELAYCAP make on INB. An offset of MHOLDN moves the moment when the old
switch lets go, and the side that it feeds gains the unit current times that shift.

1.2 Sensitivity by device group
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sensitivity bench (corners/sensitivity.sp) holds seven copies of the analog core, each at one position of the
single unit with its gate lines tied to VCAS or VDD, and takes the averaged ratio from their DC emitter currents.
Each device is offset by one sigma of the kit's mismatch model either way, alike in all copies. That sigma is
2.2 mV um over the root of the gate area for sg13_lv_pmos, 3.9 mV um for sg13_lv_nmos, and 10% of the area for
npn13G2. A group's share is the quadrature sum of its devices' ratio shifts. The bench offsets every device of each
side of the pair, XQ1A to XQ1J and XQ2A to XQ2J, and leaves out the two dummies, which carry no current. The figures
at slow_cold are listed below from run SENS-10, on the schematic with ten npn13G2 a side, beside the shares of run
SENS-1 on the first cut with two a side. The bench holds no driver, so the hold inverter of attempt 1 does not move
them.

==============  ==========  ==============  ================  ==========  ==========
Group           Devices     Device sigma    Sensitivity       Share       Share
                                            (SENS-10)         (SENS-10)   (SENS-1)
==============  ==========  ==============  ================  ==========  ==========
S1 switch       7           2.2 mV          +0.00153 %/mV     0.00890%    0.00942%
S6 switch       7           2.2 mV          -0.00154 %/mV     0.00896%    0.00949%
unit source     7           0.39 mV         +0.000023 %/mV    0.00002%    0.00003%
npn13G2 pair    20 (was 4)  10% of area                       0.00017%    0.00051%
bias            18          0.39 to 2.2 mV                    0.00052%    0.00055%
total                                                         0.0126%     0.0134%
==============  ==========  ==============  ================  ==========  ==========

The pair's share falls because a 10% area error of one device moves its side's area by 1% with ten a side, against
5% with two, and the twenty shifts add in quadrature. It falls about as the root of the devices a side (0.00051%
times the root of 2/10 is 0.00023%). The switch shares fall by 5.5%, and most of that came with the schematic's
changes since the first cut, not with the pair. One S1 switch of unit 0 gives 0.00338% and its S6 switch -0.00341%
on the present schematic with two npn13G2 a side (run SENS-D2), against 0.00336% and -0.00339% with ten a side (run
SENS-10) and about 0.00356% and -0.00359% a switch on the first cut.

The DC figures leave out the transitions and the drivers. Transient runs of the ratio bench at slow_cold and k = 2
were therefore made with chosen threshold offsets (corners/ratio_offset.sp). Their shifts from the same bench without
offsets (-0.01192% on the first cut) are compared below with the DC figures.

=======================================================  ===========  =============  ======
Offset, first-cut sizes                                  Transient    DC             Run
=======================================================  ===========  =============  ======
all seven S1 switches, +5 mV                             +0.0834%     +0.0566%       TR-1
all seven S6 switches, +5 mV                             -0.0839%     -0.0571%       TR-2
unit sources +2, -2, +2, -2, +2, -2 and 0 mV             -0.00003%    0.0000%        TR-3
MPULLUP of the S1 driver of unit 0, +17 mV (3 sigma)     -0.00117%                   TR-4
MHOLDN of the S1 driver of unit 0, +28 mV (1 sigma)      -0.00288%                   TR-5
MHOLDP of the S1 driver of unit 0, +11 mV (1 sigma)      +0.00001%                   TR-6
MPULLDOWN of the S1 driver of unit 0, +13 mV (1 sigma)   +0.00067%                   TR-7
MDELAYN of the S1 driver of unit 0, +20 mV (1 sigma)     +0.00004%                   TR-8
MDELAYP of the S1 driver of unit 0, +24 mV (3 sigma) *   -0.0001%                    TR-11
MHOLDN of the S1 driver of unit 0, +80 mV (3 sigma) *    -0.0161%                    TR-12
=======================================================  ===========  =============  ======

The rows marked * were run with switches of 4u/1u and are taken from the same bench on those sizes (-0.00831%).

The transient shifts of the switches are 1.47 times the DC ones on either side, so the switch share in the transient
is 0.0196%. The units' own mismatch stays cancelled. Over the fourteen drivers of S1 and S6, MHOLDN adds 0.0108%,
MPULLDOWN 0.0025% and MPULLUP 0.0015%, and the others are negligible. Summed in quadrature these give 0.0226%
against the 0.0306% of the first cut's 30 samples. The rest is not assigned: the drivers respond more than linearly
to large offsets (MHOLDN at +80 mV moved the ratio by 5.6 times its 1-sigma shift), and sample 11 below shows the
switches doing the same.

1.3 Attempts
~~~~~~~~~~~~

Each attempt was judged by the locked row ratio_mismatch, 30 samples at slow_cold and k = 2. The attempts are listed
below.

=======  ===================================================  ==========  ======
Attempt  Sizes                                                Sigma       Run
=======  ===================================================  ==========  ======
0        first cut: switches 2u/0.5u, MHOLDP 0.3u/0.13u,      0.0306%     S1
         MHOLDN 0.15u/0.13u
1        MHOLDP 1.2u/0.52u, MHOLDN 0.6u/0.52u, rest as 0      0.0232%     MM-1
2        as 1, with CV 4 pF and drain capacitors 4.5u x 4.5u  0.0246%     MM-2
3        as 2, two-finger units, extracted core               0.0263%     S4
3        as 3, with the DEM_OK buffer and the k check         0.0275%     S7
=======  ===================================================  ==========  ======

In attempt 1 the hold inverter is four times longer and four times wider, so that its threshold sigma falls by four
(7.0 mV for MHOLDN) while its strength and switching point stay close to the first cut. MHOLDN offset by +21 mV
(3 sigma) then moves the ratio by -0.0003% (run TR-9), and MHOLDP by +8.4 mV (3 sigma) by +0.00004% (run TR-10).
The MHOLDN share over the fourteen drivers thus falls from 0.0108% to 0.0004%, and the shares of section 1.2 sum to
0.0198% for attempt 1.
The 30 samples of attempt 1 have a mean of -0.0041% and range from -0.0390% to +0.0905%. Without sample 11, the
highest, the sigma would be 0.0150%. In sample 11 the S1 and S6 switches of units 5 and 6 differ by 6.4 mV and
7.2 mV in threshold (2.1 and 2.3 sigma), and the two units deliver 0.20% and 0.24% less charge through S1 than
their share (run DIAG-11), about twice what the transient sensitivity of section 1.2 predicts.

Larger switches were tried before attempt 1 and not sampled. Switches of 4u/1u halve the DC switch share (0.0040%
for each side, run SENS-2) and keep 143.5 mV across the switch at slow_cold (run LOOP-2), but in the dem bench every
transition then counted as a float at slow_cold and at fast_hot (56 of 56, run DEM-2). The falling gate of the new
switch pulls the unit drain down through its larger gate capacitance, and the channel current of the old switch fell
to 48% of the unit current before the new one conducted. Switches of 3u/0.75u did the same (run DEM-3). With
switches of 4u/1u and drain capacitors of 6u x 6u in place of 3u x 3u, and the hold inverter of attempt 1, the dem
bench counts no error, with overlaps of 4.19 ns to 4.24 ns at slow_cold and 3.43 ns to 3.44 ns at fast_hot (runs
DEM-6, DEM-7). That variant leaves 0.76 ns to the 5 ns bound and was not sampled.

Attempt 2 is the mend of section 2.3, and attempt 3 is the same design as drawn, with the two-finger units of the
layout in the schematic and unit_array and npn_pair simulated from their extraction. Its 0.0263% meets the
specification's 0.05% but misses the design aim of 0.025%. Run S7 reads 0.0275% on the same units and switches,
after the top cell gained the DEM_OK buffer, which changes the fixed-seed draws of the 30 samples. The three sigmas of attempts 1 to 3 lie within the
spread that a 30-sample estimate has by itself (about 13% of sigma), and in each of them the outlying sample 11 sets
much of the figure. The next step would be switches of 4u/1u with drain capacitors of 6u x 6u, which halve the
switch share on the schematic but leave the overlap 0.8 ns from its bound at slow_cold and were not sampled.

1.4 Final sizes
~~~~~~~~~~~~~~~

The unit array keeps its first-cut sizes, and the steering driver's hold inverter is that of attempt 1. The sizes
are listed below.

=============  ============  ==============  ==========================================
Device         Cell          W / L           Note
=============  ============  ==============  ==========================================
MUNIT0..6      unit_array    4u / 8u         two fingers of w = 2 um, l = 8 um
MS1, MS6, MST  unit_array    2u / 0.5u       unchanged
MHOLDP         steer_driver  1.2u / 0.52u    was 0.3u / 0.13u
MHOLDN         steer_driver  0.6u / 0.52u    was 0.15u / 0.13u
CHOLD0..6      unit_array    4.5u x 4.5u     MIM, was 3u x 3u, from section 2.3
CV             ptat_bias     51.6u x 51.6u   4 pF MIM on VCAS, was 1 pF, from section 2.3
=============  ============  ==============  ==========================================

The rows that the change could move were run again on the final sizes. The figures are listed below.

========================================  ==================  ============  ===========
Figure                                    Value               Corner        Run
========================================  ==================  ============  ===========
ratio_mismatch, sigma of 30 samples       0.0232%             slow_cold     MM-1
ratio error, k = 2                        -0.0121%            slow_cold     MM-1
ratio error, k = 2                        -0.0038%            tt            RT-1
overlap, k = 2                            3.60 ns to 3.62 ns  slow_cold     DEM-4
overlap, k = 2                            2.94 ns to 2.95 ns  fast_hot      DEM-5
function errors, k = 2                    0                   both          DEM-4, DEM-5
unit source VSD                           205.8 mV            slow_cold     LOOP-1
cascode switch VSD                        152.9 mV            slow_cold     LOOP-1
========================================  ==================  ============  ===========

``make sensitivity`` on the final sizes with two npn13G2 a side (run SENS-F) printed the DC figures of section 1.2
again. Its transient runs gave -0.0121% without offsets, +0.0731% with all seven S1 switches at +5 mV (a shift
of +0.0852%, 1.51 times the DC one) and -0.0124% with MHOLDN of one driver at +21 mV.

The study was run again on the schematic of the design as it is, with ten npn13G2 a side, whose decks sum the
emitter currents of all ten devices of each side. The DC figures are those of run SENS-10 in section 1.2, and the
transient figures at slow_cold and k = 2 are listed below, with an S6 row added.

=======================================================  ===========  ===========  =============  ======
Offset, final sizes, ten npn13G2 a side                  Ratio error  Shift        DC shift       Run
=======================================================  ===========  ===========  =============  ======
none                                                     -0.00927%                                TR-13
all seven S1 switches, +5 mV                             +0.0785%     +0.0878%     +0.0535%       TR-14
all seven S6 switches, +5 mV                             -0.0975%     -0.0882%     -0.0539%       TR-16
MHOLDN of the S1 driver of unit 0, +21 mV (3 sigma)      -0.00960%    -0.00033%                   TR-15
=======================================================  ===========  ===========  =============  ======

The error without offsets moves from -0.0121% to -0.00927%, about as far as the DC error of section 1.1, whose
change comes mostly with the larger pair. The transient shifts of the switches are now 1.64 times the DC ones on
either side, against 1.51 in SENS-F and 1.47 on the first cut, so the switch share in the transient is 0.0207%
against 0.0196% on the first cut. The cause of the higher factor was not traced. The MHOLDN shift is the same as
in SENS-F and TR-9. The two judged cycles of every run agree within 0.37 ppm.

The loop bench holds no driver, so its headroom figures are those of the first cut. One ratio run at k = 2 took
136.5 s of CPU time with 16,007 time points at tt (run RT-1), and 143.7 s with 15,399 time points at slow_cold (the
nominal run of MM-1). Two other runs shared the machine with each.

2 Crossed corners
-----------------

2.1 Corners
~~~~~~~~~~~

The crossed corners are defined in corners/crossed.toml, which includes signoff/sopra_ratio.toml and leaves its
corners as they are. They are listed below. In the hot slow corners the passive devices are at the slow corner of
the locked file, and in the cold fast corners at its fast corner. In the last two the MOS devices are crossed with
rhigh, MIM and npn13G2 at the opposite corner.

==================  =======  ======  ======  =====  =====  =======
Corner              Process  VDD     Temp    rhigh  MIM    npn13G2
==================  =======  ======  ======  =====  =====  =======
slow_hot_low        ss       1.08 V  85 C    bcs    wcs    wcs
slow_hot_high       ss       1.32 V  85 C    bcs    wcs    wcs
fast_cold_high      ff       1.32 V  0 C     wcs    bcs    bcs
fast_cold_low       ff       1.08 V  0 C     wcs    bcs    bcs
slow_cold_crossed   ss       1.32 V  0 C     wcs    bcs    bcs
fast_cold_crossed   ff       1.32 V  0 C     bcs    wcs    wcs
==================  =======  ======  ======  =====  =====  =======

For the last two the supply was chosen as the end that gives the least unit current at 0 C, from the operating point
of the loop bench with every combination of rhigh, npn13G2 and supply (run EXPLORE). The unit current at 0 C is
listed below for the opposite passive corners, and 1.32 V gives the lesser in both.

==============================================  ===========  ===========
MOS, rhigh, npn13G2                             1.08 V       1.32 V
==============================================  ===========  ===========
ss, wcs, bcs                                    0.2736 uA    0.2725 uA
ff, bcs, wcs                                    0.4555 uA    0.4539 uA
==============================================  ===========  ===========

The same runs show that rhigh sets the unit current almost alone (0.273 uA at wcs against 0.455 uA at bcs). The
least cascode switch VSD of all sixteen was 138.1 mV, at ff, rhigh bcs, npn13G2 wcs and 1.08 V, against a budget of
at least 120 mV.

2.2 Results
~~~~~~~~~~~

Each block's shortest bench was run once at each crossed corner on the final sizes by ``make crossed`` (runs CR-1
and CR-2), which writes build/corners/crossed.log. The ratio and dem benches ran at k = 2. The figures are listed
below, with the limits of the rows that they feed.

===================  ======  ======  =========  =========  ======  ============  =========  =======
Corner               t95     Phase   Unit       Ratio      Errors  Overlap       ATEST      Code 7
                     (us)    (deg)   (uA)       error (%)          (ns)          error (%)  (nA)
===================  ======  ======  =========  =========  ======  ============  =========  =======
slow_hot_low         12.29   85.66   0.736      -0.0181    0       4.62 - 4.62   -0.163     0.026
slow_hot_high        10.53   85.77   0.735      -0.0105    0       3.79 - 3.80   -0.018     0.051
fast_cold_high       12.56   84.67   0.273      -0.0035    56      2.04 - 2.04   -0.021     0.029
fast_cold_low        12.71   84.75   0.274      -0.0058    56      2.48 - 2.50   -0.041     -0.030
slow_cold_crossed    10.80   84.84   0.273      -0.0017    56      2.47 - 2.49   -0.031     -0.0002
fast_cold_crossed    12.18   85.23   0.454      -0.0041    0       2.17 - 2.18   -0.012     0.029
limit                50      45                 0.4        0       1 - 5         1          1
===================  ======  ======  =========  =========  ======  ============  =========  =======

Start-up (startup), loop stability (bias_stability), the averaged ratio (ratio_corners), the two judged cycles
(cycle_agreement, within 0.61 ppm), the overlap rows, the ATEST rows and headroom hold at every crossed corner. The
least unit source VSD was 228.0 mV and the least cascode switch VSD 155.6 mV, both at fast_cold_low. The function
row (function_corners) is missed at fast_cold_high, fast_cold_low and slow_cold_crossed, where every one of the 56
transitions of the two judged cycles counts as a float. The longest overlap, 4.62 ns at slow_hot_low, leaves
0.38 ns to its bound.

The whole study was run again by ``make crossed`` on the final design (the mend of section 2.3 and the two-finger
units), with unit_array and npn_pair simulated from their extracted layout (runs CR-3 and CR-4). Every row is met at
every crossed corner. The figures are listed below, with the lowest switch-current share of the dem bench.

===================  ======  ======  =========  =========  ======  =======  ============  =========  =======
Corner               t95     Phase   Unit       Ratio      Errors  Lowest   Overlap       ATEST      Code 7
                     (us)    (deg)   (uA)       error (%)          share    (ns)          error (%)  (nA)
===================  ======  ======  =========  =========  ======  =======  ============  =========  =======
slow_hot_low         13.35   85.71   0.739      -0.0203    0       0.688    4.59 - 4.64   -0.136     0.025
slow_hot_high        11.73   85.81   0.737      -0.0118    0       0.693    3.80 - 3.84   -0.003     0.050
fast_cold_high       11.86   84.88   0.274      -0.0032    0       0.658    2.14 - 2.21   0.011      0.024
fast_cold_low        12.89   84.93   0.275      -0.0078    0       0.663    2.58 - 2.65   -0.009     -0.034
slow_cold_crossed    11.26   85.04   0.273      -0.0049    0       0.646    2.60 - 2.71   0.009      -0.002
fast_cold_crossed    10.52   85.33   0.455      -0.0058    0       0.688    2.24 - 2.29   0.009      0.024
limit                50      45                 0.4        0       0.5      1 - 5         1          1
===================  ======  ======  =========  =========  ======  =======  ============  =========  =======

The two judged cycles agree within 0.59 ppm. The least unit source VSD is 228.6 mV and the least cascode switch VSD
154.9 mV, both at fast_cold_low. The longest overlap, 4.64 ns at slow_hot_low, leaves 0.36 ns to its bound and is
the tightest margin of the study. Run with ``--corner``, the own row function_cold_fast adds a dem run at 0 C at each
crossed corner, and all six count no error.

2.3 Float at low unit current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three corners that miss share rhigh at wcs and 0 C, where the unit current is least (0.273 uA against 0.454 uA
at slow_cold). The dem bench counts a float when the sum of a unit's switch currents falls below half its mean during
a position. At every transition the old switch's current falls before the new switch conducts, while the new gate
is pulled from VDD to VCAS, and the least unit current leaves the deepest dip. The first-cut driver misses in the same
way at slow_cold_crossed (run DEM-8), so the failure is not caused by the enlarged hold inverter. The lowest sum of a
unit's switch currents, as a share of its mean, is listed below for the corners and the mends that were tried.

=========================================================  ==================  =======  =======
Sizes                                                      Corner              Lowest   Run
=========================================================  ==================  =======  =======
final                                                      slow_cold           0.562    DEM-4
final                                                      fast_hot            0.585    DEM-5
final                                                      slow_hot_low        0.663    CR-2
final                                                      fast_cold_crossed   0.557    CR-2
final                                                      fast_cold_low       0.490    CR-2
final                                                      fast_cold_high      0.464    CR-2
final                                                      slow_cold_crossed   0.427    CR-2
first cut                                                  slow_cold_crossed   0.435    DEM-8
drain capacitors 4.5u x 4.5u                               slow_cold_crossed   0.504    DEM-9
drain capacitors 4.5u x 4.5u                               fast_cold_high      0.504    DEM-10
drain capacitors 5u x 5u                                   slow_cold_crossed   0.507    DEM-11
MPULLDOWN 0.5u/0.13u                                       slow_cold_crossed   0.484    DEM-12
drain capacitors 4.5u x 4.5u and MPULLDOWN 0.5u/0.13u      slow_cold_crossed   0.524    DEM-13
=========================================================  ==================  =======  =======

A drain capacitor 2.25 times larger lifts the lowest share only from 0.427 to 0.504, and 2.8 times larger to 0.507,
so the charge that the falling gate draws from the unit drain is not the whole cause. A transient with the nodes
saved shows the rest (run DIAG-SCC, slow_cold_crossed). While the new gate falls from 1.32 V to 0.65 V, VCAS rises
by 18 mV (0.633 V to 0.651 V) and stays there for more than 20 ns, because each falling gate empties its charge into
VCAS through its pull-down. The old switch's gate follows VCAS, and the unit drain falls by 22 mV. Both cut the old
switch's gate drive, and its current falls to 102 nA of 273 nA while the new switch carries 36 nA. A unit that does
not switch falls to 75% of its current at the same edge.

A 4 pF VCAS capacitor (CV in ptat_bias, 51.6u x 51.6u) alone gives 0.505 at slow_cold_crossed (run DEM-14), and
together with drain capacitors of 4.5u x 4.5u it gives 0.604 (run DEM-15). That pair is the mend that the runs
support. Over 30 mismatch samples at slow_cold and k = 2 it gives a sigma of 0.0246% against the 0.0232% of
attempt 1, with the same outlying sample 11 (+0.0928%), and -0.0137% without mismatch (run MM-2). The dem bench with the
mend counts no error at slow_cold, fast_hot and fast_hot at 0 C (fast_cold_high), with lowest shares of 0.660, 0.661
and 0.613 and overlaps of 2.11 ns to 3.58 ns (run DEM-16). The mend was then made in the schematics and in the drawn unit_array, together with
unit sources and bias copies of two 2 um fingers (ng = 2) so that the schematic and the drawing agree. On the
extracted core the dem bench counts no error at slow_cold_crossed, slow_cold, fast_hot and tt, with lowest shares of
0.646, 0.680, 0.683 and 0.677, and at 0 C at each of them (0.646 to 0.680, run DEM-17). The same bench on the extracted
core before the mend, with the enlarged hold inverter and the two-finger units alone, gave 0.518 at slow_cold_crossed, 0.527 at
fast_cold_high and 0.547 at fast_cold_low (run DEM-18), because the drawn drains carry 15 fF to 30 fF of wiring in
place of the schematic's 3 fF estimate. The case stays in CI as the own row function_cold_fast of
signoff/sopra_ratio.toml (the dem bench at fast_hot with temp = 0 and k = 2, which is the crossed corner
fast_cold_high), and the own row switch_current_dip prints the lowest share at every corner.

3 Pair size for the chopping mode
---------------------------------

The mean of the straight and the chopped DVBE loses the pair's saturation-current mismatch but keeps the drop of
the five-unit current difference across the mean series resistance of the two sides, and their self-heating. Both
scale with each device's random area (the kit draws 10% a device) and with the unit current. The pair was sized by
a DC study of both phases, ``make pair-sizing`` (corners/pair.toml, corners/pair_sizing.sp). It holds the switch
gates at their static levels and takes the 7 positions of each phase in one DC sweep, so that each point starts
from the one before, with ngspice's transient fallback turned off. It averages DVBE over the positions and runs 30
fixed-seed mismatch samples at slow_cold for each size, and for the drawn leaf at slow_cold and tt. The sizes tried
are listed below with the transient figures of the ratio bench for the first and the chosen size. The headroom
figures are the lowest over the samples, against 150 mV and 120 mV, and VBE2 is the nominal figure.

==========  ==============  ===============  =============  ============  ==============  ========
Devices     Chopped mean,   Straight DVBE,   VBE2, seven    Unit source   Cascode switch  Run
a side      sigma/mean      sigma            units          VSD           VSD
==========  ==============  ===============  =============  ============  ==============  ========
2           7.16e-5         2.59 mV          721.4 mV       180.9 mV      126.3 mV        PS-8
4           3.25e-5         1.90 mV          704.7 mV       181.1 mV      142.4 mV        PS-8
6           2.09e-5         1.34 mV          695.0 mV       181.2 mV      151.4 mV        PS-8
8           1.58e-5         1.11 mV          688.1 mV       181.3 mV      158.0 mV        PS-8
10          1.21e-5         0.996 mV         682.7 mV       181.4 mV      163.6 mV        PS-8
10, drawn   1.27e-5         0.936 mV         682.7 mV       181.4 mV      165.0 mV        PS-8
10, at tt   6.64e-6         1.03 mV          631.8 mV       220.8 mV      289.7 mV        PS-8
2           1.10e-4         2.35 mV                                                       CM-2
10          1.48e-5         0.94 mV                                                       CM-10
==========  ==============  ===============  =============  ============  ==============  ========

The spread falls about as 1/N, not as N^-1.5 as the random area alone would give. The unit current varies between
samples through the bias (5.5% sigma at slow_cold in the DC study, 8.8% over the transient's samples), and the
chopped mean follows it through the pair's series resistance and self-heating, at about 186/N uV per uA in the DC
study (correlation 0.90) and 14.5 uV per uA over CM-10. With that part removed the rest is 5.2e-6 at ten a side.
Six a side was therefore too close to the row, eight left 21% of margin in the DC study and ten leaves 40%, and the
transient, whose unit current spreads more, reads 1.48e-5. Each side is ten npn13G2 in the row
D A B B A A B B A ... A B B A D, 144 um long. The loop bench at slow_cold on the extracted pair (run LOOP-3) gives
a unit source VSD of 206.9 mV, a switch VSD of 190.4 mV and VBE2 of 682.7 mV, with the phase margin unchanged at
85.3 deg. The drawn pair carried 47.7 fF of wiring on its nodes before its feed and sense split (run S10), and
83.8 fF after it (run CORE-2). Run S10, in which the end-of-period samples of a phase-change cycle read within
0.08 uV of the cycle after it at every corner, was on the pair before its feed and sense split; on the current pair
the phase-change cycle fails the 0.08 uV at fast_hot.

The decks of section 1 (corners/sensitivity.sp and corners/ratio_offset.sp) sum and offset all twenty devices of
the pair, and their figures in section 1 come from runs on the pair of ten a side (SENS-10 and TR-13 to TR-16).

4 Sign-off cost
---------------

4.1 Cost quotient
~~~~~~~~~~~~~~~~~

The cost of a CI run is the user and system CPU time of ``.ci/run`` from the build to the end of ``make check``,
divided by the CPU time of the fixed reference deck tests/cases/reference.sp, a 1 ms transient of kit MOS devices and
an npn13G2 with 117,215 time points. The host moves the time a point costs by a factor of two from day to day, and
the quotient cancels that to first order. In the first runs below the deck ran once, alone, before and after the
run. It read 12.1 s to 17.5 s, 19% apart within run N-2, and alone on an idle host 15.2 s to 19.2 s, which is the
noise of the host and not of the run. From run F-1 on, ``.ci/run`` runs the deck on every core at once before the
build and after the tests, so that it meets the load that the benches meet, and divides by the median of those
runs. Run B-2 is today's main (commit 4f841f9) with the same reference around it, run beside F-1 from the same
moment, so that both meet the same host.

========  ========  ===========  ==================  =========  =========  ===========================================
Run       Commit    Run CPU      Reference deck      Quotient   Wall time  Note
========  ========  ===========  ==================  =========  =========  ===========================================
B-1       4f841f9   14,680 s     17.49 s, 16.76 s,   857        46.6 min   today's main, with up to four runs of
                                 alone                                     section 4.3 beside it for most of its time
N-1       50edd6b   11,696 s     15.66 s, 16.00 s,   739        39.3 min   attempts 2, 3 and 5. Failed: with KLU the
                                 alone                                     operating point stopped at fast_hot, 0 C,
                                                                           in dem and ratio, and in the model's DC
                                                                           run at fast_hot
N-2       5913937   11,532 s     14.37 s, 12.05 s,   873        30.9 min   attempts 2 and 5. Failed: the DEM
                                 alone                                     measurement at tt, k = 2, divided by a
                                                                           step that printed as one time
B-2       4f841f9   14,954 s     17.58 s, median     851        66.8 min   today's main, beside F-1 from the same
                                 of 16 on 8 cores                          moment
F-1       93ad81d   13,675 s     18.82 s, median     726        64.0 min   attempts 2 and 5 with the fixes of N-2,
                                 of 16 on 8 cores                          beside B-2. SIGNOFF PASS for both
                                                                           configurations
F-2       545b76d   12,989 s     19.66 s, median     661        37.1 min   the final code alone on the host. SIGNOFF
                                 of 16 on 8 cores                          PASS for both configurations
========  ========  ===========  ==================  =========  =========  ===========================================

4.2 Where the points go
~~~~~~~~~~~~~~~~~~~~~~~

The accepted time steps of the nominal ratio and dem runs at slow_cold, k = 2, and of mismatch sample 1 of the ratio
bench, all of run B-1, are counted below by where they fall and by size (``make step-study`` and
corners/step_study.tcl). A step belongs to a DEMCLK edge when it ends within 0.1 us after it.

==============================  ============  ============  ============
Steps                           ratio         dem           ratio,
                                                            sample 1
==============================  ============  ============  ============
simulated                       130.8 us      137.3 us      100.3 us
accepted steps                  16,399        17,095        12,909
at the 20 ns maximum            6,177         6,505         4,751
after a DEMCLK rising edge      7,522         7,766         6,093
after a DEMCLK falling edge     2,630         2,743         2,009
before the first edge           13            13            13
elsewhere                       57            68            43
per rising edge                 125           123           132
per falling edge                44            44            44
under 10 ps                     2,013         2,052         1,603
10 ps to 100 ps                 4,853         5,086         4,223
100 ps to 1 ns                  1,925         1,989         1,289
1 ns to 10 ns                   1,243         1,271         884
10 ns and over                  6,365         6,697         4,910
==============================  ============  ============  ============

The steps at the maximum cover 95% of the time but cost little. With ngspice's ``rusage all`` on the first 20 us of a
sample, the matrix load, which is the evaluation of the devices, takes 88% of the transient time, factoring and
solving 8%, and a point takes 3.0 Newton iterations, with 17% of the points rejected. After a rising edge the steps
fall to 5 ps to 20 ps while the DEMCLK buffer, the bridges of the cosimulated sequencer and the steering drivers
switch (about 70 steps in the first 2 ns), and then grow again over the drivers' make-before-break overlap and the
settling of VBE1 and VBE2 (about 60 steps to 100 ns). A falling edge moves only the DEMCLK buffer and the sample
flip-flops, about 30 steps within its 2 ns edge and 14 more to regain the maximum.

4.3 Attempts
~~~~~~~~~~~~

Each attempt was first run on the deck of mismatch sample 1 of B-1 (slow_cold, k = 2) by hand, and compared with it.
The CPU times of runs T-1 were taken with each deck on a core of its own. The shift of the ratio is in ppm of the
ratio, and that of the sampled DVBE in uV. The ratio moves in steps of 0.108 ppm, because ngspice's measure keeps
seven significant digits of each emitter charge. Attempt 5 was tried on attempt 3 and is compared with it.

=======  ==========================================  ========  ==========  ==========  ==========  ============
Attempt  Change                                      Points    CPU         Ratio       DVBE mean   Result
=======  ==========================================  ========  ==========  ==========  ==========  ============
0        none (the deck of B-1)                      15,741    238 s       0           0           reference
1        maximum step 50 ns                          12,840    207 s +     -5.52       -0.0004     failed
1        maximum step 100 ns                         12,003    201 s +     -14.7       -0.0015     failed
1        maximum step 200 ns                         11,608    194 s +     -25.3       -0.0052     failed
2        settling for one rotation, not a whole      13,283    208 s       0           +0.0000     kept
         sample cycle
3        as 2, with KLU                              13,313    194 s       +0.108      +0.0001     dropped
4        as 3, clock source edges of 0.2 ns          12,839    188 s       0           -0.0000     dropped
4        as 3, clock source edges of 0.1 ns          12,608    159 s *     +0.65       -0.0001     dropped
4        as 3, clock source edges of 50 ps           12,737    151 s *     0           -0.0000     dropped
5        as 3, the run ends at the last judged edge  13,171    168 s *     0 to 3      0 to 3      kept
=======  ==========================================  ========  ==========  ==========  ==========  ============

The CPU times marked + were taken beside run B-1, where the unchanged deck took 224 s, and those marked * with fewer
runs beside them, so neither is comparable with the others. Attempt 1 saves points mostly where they are cheap, and
the quiet stretches after each edge, where VCAS and the unit drains still recover, are integrated less well, so the
ratio moves past the null check's 1 ppm. Attempt 2 reads the ratio and DVBE of sample 1 to every printed digit,
because one rotation ends on position 6 as a whole cycle does, and the state at the first judged edge and the steps
after it are those of the longer run. The dem bench keeps its whole chopped settling cycle, because the sequencer
takes the new phase at the cycle start that its period count predicts. KLU solves the same matrices, and moved the
ratio of sample 1 by one step of the measure, but in run N-1 it stopped three operating points and started two
mismatch samples from another bias point (Design failures, section 4.10). Faster clock edges saved up to 10% but
move every DEM transition by the change in the DEMCLK buffer's delay, which the whole cycle cancels but a single
position does not. The model bench's per-position ratios moved by up to 8 ppm (ratio_dev_pct from 0.0043% to
-0.0040% at tt, run CONF-1), past the model's floor, so the edges stay at 2 ns. Attempt 5 is exact against the run
it was tried on, because the run before the last judged edge is unchanged.

4.4 Null check
~~~~~~~~~~~~~~

The null check compares every figure that run F-1 prints with run B-1's, run by run in both configurations, the
fault runs and every mismatch sample included, with ``make null-compare`` (corners/null_compare.tcl). Each kind of
figure has the floor listed below. The model's terms are held to the 0.0001% to which the README gives
model_agreement, and the modulator's to the digits that the README gives.

==================================================================  ===================================
Figures                                                             Floor
==================================================================  ===================================
ratios of cycles and positions, cycle agreement, test leakage       1 ppm of the ratio
sampled DVBE                                                        0.1 uV (1e-4 mV, 2e-4 %)
mismatch spread of the chopped DVBE                                 2% of itself
overlaps                                                            0.1 ns
dips                                                                1 percentage point
error counts and the logic's counts                                 equal
ATEST currents and errors, emitter charges, unit currents           10 ppm
supply                                                              0.01 uA
start-up                                                            0.1 us
model terms in %                                                    1e-4 %
modulator                                                           0.1 mK, 0.01 dB, 0.01 uV
DC figures of the loop, the pair and the model's nodes              1 ppm
drawn centres, switch match, bias and flow                          last printed digit
window starts, pin levels, worst model window, CPU seconds          not held
==================================================================  ===================================

Pin levels are held through pin_errors, and the window starts move by design.

Run F-1 against B-1 compares 1,153 figures of the 74 runs of B-1, and 1,143 are within their floors. Every row's figure is
within its floor. The straight ratio of the nominal runs moved by 0.37 ppm at most, the chopped ratio by 0.73 ppm,
the sampled DVBE by 0.002 uV, the chopped spread from 1.4807e-5 to 1.4807e-5 (-0.001%), the overlaps by 0.021 ns,
the dips by 0.14 percentage points, the cycle agreement by 0.97 ppm, ATEST by 0.25 ppm, the supply not at all,
start-up by 0.001 us and model_agreement by 0.00004%. The ten figures past their floors are listed below. None is a
row's figure, and sample 2's ratio enters ratio_mismatch only through the sigma of the 30 samples.

=========================================  ========================  ============  ========
Run                                        Figure                    Difference    Floor
=========================================  ========================  ============  ========
ratio, tt, k = 2                           ratio_change_err_pct      -1.88 ppm     1 ppm
ratio, slow_cold, k = 2                    ratio_change_err_pct      -1.66 ppm     1 ppm
ratio, fast_hot, k = 1                     ratio_change_err_pct      +1.69 ppm     1 ppm
ratio, slow_cold, k = 2, sample 2          ratio_err_pct             -1.04 ppm     1 ppm
model, fast_hot                            core_ratio_3              -2.8 ppm      1 ppm
model, fast_hot                            core_ratio_5              -3.2 ppm      1 ppm
model, fast_hot                            core_ratio_6              -3.2 ppm      1 ppm
model, fast_hot                            core_ratio_12             +2.8 ppm      1 ppm
steer_pullup_long fault, model, fast_hot   core_ratio_2              -1.2 ppm      1 ppm
steer_pullup_long fault, model, slow_cold  core_ratio_7              -1.2 ppm      1 ppm
=========================================  ========================  ============  ========

The phase-change cycle swings both VBE nodes by DVBE, and its ratio (-0.55% to -0.59% by design) moved by up to
1.9 ppm. At fast_hot, k = 1, the settling cycle is unchanged, because one rotation is a whole cycle at k = 1, and
only the SCLK sources and the run's end differ, which moved the time grid by 1e-15 s from the first DEMCLK edge on.
That run moved 1.7 ppm too, so the grid's own noise on this cycle is above the 1 ppm floor. A per-position ratio
of the model bench covers a fourteenth of a cycle at k = 2 and carries about fourteen times the cycle's noise, and
moved by up to 3.2 ppm while model_agreement and both cycle ratios of the model bench stayed within their floors.
Sample 2 moved by 1.04 ppm, and the sigma of the 30 samples from 0.019607% to 0.019608%. The null check therefore
does not pass whole. Its misses sit on figures whose numerical noise reaches the floor, and no row's figure moved
past it, so attempts 2 and 5 are kept with these misses listed.

5 Drawn wiring of the pair
--------------------------

The extraction holds capacitance only, so the benches see none of the drawn wiring's resistance. ``make
wiring-study`` (corners/wiring_study.tcl) adds it to the pair. layout/wiring.py meshes every conductor that the
GDS draws (silicided Activ and Metal1 to Metal5) on a grid that follows the drawn edges, with cells of at most
0.5 um, joins the layers at each drawn cut, and takes the sheet and cut resistances from the kit's typical parasitic
tables (Metal1 110 mOhm, Metal2 to Metal5 88 mOhm and Activ 1 Ohm per square, 9 Ohm a via and 17 Ohm a contact). The
mesh is reduced exactly, by the star-mesh transform, to the terminals of the twenty-two npn13G2 and the named points
of the drawing. Each terminal is the kit cell's own Metal1 under its C, B or E text, so the cell's contacts and the
device's own resistances stay in the model. The reduced network and the npn13G2 devices then run in a DC bench
(corners/wiring.sp) beside the pair's schematic, whose wiring is ideal, at slow_cold and fast_hot. Both take one
unit (0.4 uA) on one side and six on the other, in both phases, and the unit current is stepped by a quarter for
the change per uA. The modulator's readings are the taps against VSS.

Magic's resistance extraction was tried first. It left the npn13G2 terminals on the port nodes rather than on its
resistor network and failed on the emitter nodes, so the mesh is the project's own. Solving the unreduced mesh in
ngspice was tried as well. Its conductances span six decades below the devices' own, and a mesh of 0.125 um moved
the chopped share to -1.7 uV, and to -94 mV with the wiring scaled to a millionth. The reduced network reads alike
on every mesh (0.0301, 0.0295 and 0.0288 uV for cells of 0.5, 0.25 and 0.125 um at slow_cold, runs MESH-1), so
the study runs it.

The layouts tried are listed below (run WS-1). The shares are in uV at 0.4 uA a unit, and the changes in uV per uA
of unit current. VBE1's error is that of the tap against VSS with six units on side 1. The return column gives the
verdict of the emitter-return check (layout/emitter_return.py).

=============  ==========  ========  ========  ========  =========  =========  =========  ========  =======
Layout         Corner      Straight  Swapped   Chopped   Straight   Swapped    Chopped    VBE1      Return
                                                         per uA     per uA     per uA
=============  ==========  ========  ========  ========  =========  =========  =========  ========  =======
end_fed        slow_cold   23.17     18.16     20.67     57.8       45.1       51.5       353.1     pieces
end_fed        fast_hot    23.18     18.19     20.69     57.9       45.2       51.6       353.5     pieces
chain_broken   slow_cold   4.12      -0.53     1.80      10.3       -1.35      4.49       99.2      pieces
chain_broken   fast_hot    4.13      -0.52     1.80      10.3       -1.33      4.50       99.2      pieces
drawn          slow_cold   0.062     -0.002    0.030     0.158      -0.003     0.077      1.75      metal
drawn          fast_hot    0.067     0.003     0.035     0.170      0.009      0.089      1.75      metal
=============  ==========  ========  ========  ========  =========  =========  =========  ========  =======

end_fed is the pair as drawn before (corners/wiring/npn_pair_end_fed.tcl), with each VBE bus fed and read at its
left end and the emitter return in pieces that meet through the devices' p+ rings. Its chopped share of 20.7 uV
and 51.5 uV per uA exceed the estimate of 14 uV and 35 uV per uA for the Metal3 buses alone, because each device
also reaches its bus through a single Via2 of 9 Ohm. chain_broken is the redraw with the return drawn in pieces, as
the planted patch tests/faults/npn_emitter_chain.patch draws it. The return alone leaves 1.8 uV in the chopped mean
and 4.5 uV per uA, and moves VBE1 by 99 uV. drawn is the pair as it is. The unit current enters a feed bus that
reaches only the collectors, and the bases hang on a sense bus that meets the feed at one join, so the feed's
20.2 uV drop from pin to tap reaches no base, and the emitter return is a continuous Metal1 and Metal2 strip tied
to every device's ring, with a VSS pin at each end. The wiring then adds 0.030 uV to the chopped mean at slow_cold
and 0.035 uV at fast_hot, and 0.077 and 0.089 uV per uA, against the aims of 1 uV and 2 uV per uA. Halving the mesh
moved these by under 1 nV and VBE1's error by 22 nV (drawn_fine in the study's log).

The unit current's sigma of 8.8% over mismatch at slow_cold therefore adds about 0.003 uV of sigma to the chopped
mean, against the pair's own 0.64 uV, so the chopped spread that CI reads without resistance (1.48e-5) stands for
the drawn pair as well.

6 Wiring of the drawn unit array
--------------------------------

6.1 Method
~~~~~~~~~~

The study reads the drawn resistance from unit_array's GDS with ``make unit-paths``. corners/unit_paths.py writes a
nodes file with each unit finger's source and drain strip, both strips of each switch, the VDD pin and each bus pin
at the bus's left end, where the VSS shields join. layout/wiring.py (section 5) meshes the cell, leaving the MOS
channels out of Activ, and reduces the mesh to those nodes. corners/unit_paths.sp (corners/unit_paths.toml) feeds
each finger's current from its source strip to its drain strip, first 0.2 uA and then half of its unit's current at
the schematic's operating point, straight phase with unit 0 on VBE1. It reads each finger's source voltage against
the VDD pin, each bus's drop from each switch to its pin over 22 routings (seven straight, seven chopped, the seven
test codes that select a unit, and all seven units on VBE2), and each drain track's drop from a finger's drain to
the on switch. A unit's source drop is the mean of its two fingers', and the unit's gm/ID at the same operating
point turns it into a change of its current. The drops come from the drawn layout, with the kit's typical sheet and
cut resistances at every corner, and the unit currents, gm/ID and gds/ID come from the schematic. Runs UP-1 to
UP-11 meshed a flat copy of the cell with the channels cut out by corners/unit_paths.py, before layout/wiring.py
left them out itself. Run UP-12, with the mesh reading the GDS as built, repeats UP-9's figures to every printed
digit.

6.2 VDD rail
~~~~~~~~~~~~

As first drawn, the VDD rail is Metal1, 1.5 um wide and 158 um long, with the pin at its left end. The fingers'
source voltages lie 6.2 uV to 18.8 uV below the pin at 0.2 uA a finger, and the units' means 12.5 uV to 15.4 uV,
a spread of 2.92 uV (run UP-1). The drop bends with the fingers' load along the rail, and the common centroid
cancels only its straight part. Moving the pin to both ends or to the centre therefore leaves the spread as it is
(runs UP-2 and UP-3), and only a rail of lower resistance shrinks it. The layouts tried are listed below, at tt.
The source spread is at 0.2 uA a finger, and the current spread is peak to peak over the seven units before DEM, at
the operating currents.

===========================================================================  ===========  ===========  ======
Layout                                                                       Source       Current      Run
                                                                             spread       spread
===========================================================================  ===========  ===========  ======
as first drawn: Metal1 rail, pin at the left end                             2.920 uV     36.9 ppm     UP-1
the same rail, pins at both ends tied above                                  2.920 uV     36.9 ppm     UP-2
the same rail, pin at the centre                                             2.922 uV     36.9 ppm     UP-3
rail band strapped on Metal2 to Metal4, the bottom plates' Metal5 along the  0.446 uV     5.63 ppm     UP-4
whole row and up over the band, one row of Via1 to Via4 along it
as UP-4, Metal3 and Metal4 on over the unit row to 0.4 um above the first    0.313 uV     3.96 ppm     UP-5
drain track
as UP-5, two rows of Via1 to Via3                                            0.226 uV     2.85 ppm     UP-6
as UP-6, Via4 under the whole of Metal4, the MIM plates included             0.215 uV     2.71 ppm     UP-7
as UP-6, Metal3 only over the unit row itself                                0.235 uV     2.97 ppm     UP-8
as UP-6, Metal3 and Metal4 only over the unit row itself (kept)              0.244 uV     3.07 ppm     UP-9
===========================================================================  ===========  ===========  ======

UP-7 puts Via4 under the MIM plates for 0.14 ppm, and is not kept. The planes of UP-6 add 9.5 fF to the drain of
unit 0, whose track runs 0.4 um below them along the whole row, against 0.6 fF to 1.0 fF on the other drains. The
kept layout stops both planes at the row's lower edge, 1.2 um above that track, and adds 0.48 fF to 0.67 fF to each
drain (15.1 fF to 30.1 fF before), 5.9 fF to VBP and 31.7 fF to VDD (``signoff extract`` of both drawings). The
size of the cell is unchanged. The dem bench on the extracted core with the kept layout at fast_cold_high (fast_hot
at 0 C, k = 2) counts no error, with a lowest share of 65.8%, 57.5% at the chopped to straight edge, and overlaps
of 2.15 ns to 2.21 ns (run UP-DEM). The kept layout passes DRC and LVS, its unit centroid offset is 0 um and
switch_match reads 129.6 ppm at worst (``signoff run signoff/core.toml --only drc,lvs`` and ``--only spec``).

The figures of the first and the kept layout at the three corners are listed below. The NWell is tied along the
rail, so a finger's bulk follows its source, and a drop lowers the unit's VSG alone.

===========  =======  =======  ====================  ====================  =====================  ======
Corner       Unit     gm/ID    Source spread at the  Current spread,       Source spread at the   Run
             current           unit current, first   first                 unit current, kept
===========  =======  =======  ====================  ====================  =====================  ======
tt           0.402    12.56/V  2.936 uV              36.9 ppm              0.245 uV, 3.07 ppm     UP-1,
             uA                                                                                   UP-9
slow_cold    0.456    12.53/V  3.329 uV              41.7 ppm              0.278 uV, 3.48 ppm     UP-1,
             uA                                                                                   UP-9
fast_hot     0.449    10.89/V  3.278 uV              35.7 ppm              0.273 uV, 2.98 ppm     UP-1,
             uA                                                                                   UP-9
===========  =======  =======  ====================  ====================  =====================  ======

Halving the mesh cells moved the kept layout's source spread from 0.24351 uV to 0.24375 uV (run UP-10), and the
deck at reltol 1e-6 and vntol 1e-9 printed every figure of UP-9 at tt to the digits shown (run UP-11). At reltol
1e-8 the schematic's operating point did not converge.

6.3 Drain tracks and buses
~~~~~~~~~~~~~~~~~~~~~~~~~~

Neither was changed. Each drain track drops at most 13.4 uV at tt and 15.2 uV at slow_cold from a finger's drain to
its on switch. The drop lowers the unit's VSD behind its cascode switch, and with gds/ID of 0.068/V at tt, 0.127/V
at slow_cold and 0.041/V at fast_hot the units move against each other by 0.26 ppm, 0.55 ppm and 0.17 ppm (run
UP-9).

Each bus's drop from a switch to its pin grows with the switch's distance from the left end. At tt it runs from
11.1 uV at unit 0's S1 to 35.6 uV at unit 6's S1 on VBE1 (six units, chopped phase), from 13.6 uV to 38.2 uV on VBE2
(all seven units) and from 6.4 uV to 13.4 uV on TBUS (one unit); the largest are 40.3 uV, 43.3 uV and 15.2 uV at
slow_cold and 39.7 uV, 42.6 uV and 15.0 uV at fast_hot (run UP-9). In unit_array each bus holds only its seven
switch drains and its pin, so the drop lies between the cascode outputs and the pin and reaches no tap there. It
moves each switch's drain by at most 43 uV, which at switch_match's 130 ppm for 50 mV moves a unit by at most
0.11 ppm. In npn_pair the bases are read on the sense bus, which meets the feed bus at one join. The unit array's
bus pin, the pair's feed and the pair's tap all carry the net name VBE1 (or VBE2), so LVS does not tell whether the
level above joins the array's buses to the feed ends; that level is not drawn yet.

7 Runs
------

The runs named above were made with the commands below, from the project's root, with build/sim/NAME or
build/corners/NAME as the output folder.

=========  =========================================================================================================
Run        Command
=========  =========================================================================================================
PS-8       ``make pair-sizing STUDY_JOBS=2``, every size at slow_cold and the drawn leaf at slow_cold and tt
LOOP-3     ``signoff sim signoff/sopra_ratio.toml loop --corner slow_cold``, ten npn13G2 a side, extracted core
CM-2       ``signoff sim signoff/sopra_ratio.toml ratio --corner slow_cold --samples 30 --at ksel=1 -j 6``, two
           npn13G2 a side, extracted core
CM-10      as CM-2, ten npn13G2 a side
SENS-1     ``signoff sim corners/sensitivity.toml sensitivity --corner slow_cold --schematic --samples 0``
SENS-2     as SENS-1, with switches of 4u/1u
SENS-F     ``make sensitivity``, final sizes, two npn13G2 a side
SENS-10    as SENS-1, on the design as it is with ten npn13G2 a side, the first step of ``make sensitivity``
SENS-D2    the deck of SENS-10 rerun by hand with npn_pair cut to XQ1A, XQ1B, XQ2A and XQ2B, for the nominal point and
           the S1 and S6 switches of unit 0 alone
TR-13, 14  ``signoff sim corners/sensitivity.toml ratio_offset --corner slow_cold --schematic --samples 0 --at ksel=1
           --at s1_offset=0,0.005 -j 2``, ten npn13G2 a side, the second step of ``make sensitivity``, with
           the whole settling cycle that the stimulus had before section 4.3's attempt 2, as TR-15 and TR-16
TR-15      as TR-13 with ``--at hold_offset=0.021`` in place of s1_offset, the third step of ``make sensitivity``
TR-16      as TR-13 with ``--at s6_offset=0.005`` in place of s1_offset
TR-1..8    ``signoff sim corners/sensitivity.toml ratio_offset --corner slow_cold --schematic --samples 0
           --at ksel=1 --at NAME=VALUE``, with s1_offset, s6_offset, unit_offset, pullup_offset, hold_offset,
           holdp_offset, pulldown_offset and delayn_offset, first-cut sizes, against run S1-SC
TR-11, 12  as TR-1, with delay_offset 0.024 and hold_offset 0.08, switches of 4u/1u and first-cut driver
S1-SC      ``signoff sim signoff/sopra_ratio.toml ratio --corner slow_cold --schematic --samples 0 --at ksel=1``,
           first-cut sizes
TR-9, 10   as TR-5 and TR-6, final sizes, with hold_offset 0 and 0.021 and holdp_offset 0.0084
MM-1       ``signoff sim signoff/sopra_ratio.toml ratio --corner slow_cold --at ksel=1 --samples 30 -j 2``
MM-2       as MM-1 with ``-j 3``, CV 51.6u x 51.6u and drain capacitors of 4.5u x 4.5u
S4         the whole run of ``.ci/run`` on a fresh clone, whose ratio_mismatch row runs MM-1 on the final design with
           the drawn cells extracted
DIAG-11    the deck of sample 11 of MM-1 rerun by hand with the switch currents saved
DEM-2, 3   ``signoff sim signoff/sopra_ratio.toml dem --corner slow_cold,fast_hot --schematic --samples 0
           --at ksel=1``, switches of 4u/1u (first-cut driver) and 3u/0.75u (driver of attempt 1)
DEM-4, 5   as DEM-2, final sizes
DEM-6, 7   as DEM-2, switches of 4u/1u, drain capacitors 6u x 6u, driver of attempt 1
LOOP-1     ``signoff sim signoff/sopra_ratio.toml loop --corner slow_cold``
LOOP-2     as LOOP-1, switches of 4u/1u
RT-1       ``signoff sim signoff/sopra_ratio.toml ratio --corner tt --samples 0 --at ksel=1``, final sizes
DEM-8      ``signoff sim corners/crossed.toml dem --corner slow_cold_crossed --schematic --samples 0
           --at ksel=1``, first-cut sizes
DEM-9..13  as DEM-8, with the sizes of the table in section 2.3
DEM-14,15  as DEM-8, final sizes with CV 51.6u x 51.6u, and with drain capacitors of 4.5u x 4.5u as well
DEM-16     ``signoff sim signoff/sopra_ratio.toml dem --corner slow_cold,fast_hot --samples 0 --at ksel=1 -j 3``,
           CV 51.6u x 51.6u and drain capacitors of 4.5u x 4.5u
DIAG-SCC   the deck of the dem run of CR-2 at slow_cold_crossed rerun by hand to 42 us with VCAS, the unit drains
           and the gates saved
ROW-1      ``signoff sim signoff/sopra_ratio.toml dem --corner fast_hot --samples 0 --at temp=0 --at ksel=1``
DEM-17     ``signoff sim corners/crossed.toml dem --corner slow_cold_crossed,slow_cold,fast_hot,tt --samples 0
           --at ksel=1 -j 4``, extracted core with the mend of section 2.3
DEM-18     ``signoff sim corners/crossed.toml dem --corner fast_cold_high,fast_cold_low,slow_cold_crossed
           --samples 0 --at ksel=1 -j 3``, extracted core before the mend
EXPLORE    loop bench at 0 C over ss and ff, rhigh and npn13G2 at bcs and wcs, and 1.08 V and 1.32 V
CR-1       ``signoff sim corners/crossed.toml loop --corner CORNERS``
CR-2       ``signoff sim corners/crossed.toml startup ratio dem atest --corner CORNERS --samples 0 --at ksel=1
           -j 3``
CR-3, 4    ``make crossed STUDY_JOBS=4`` on the final design, which runs CR-1 and CR-2 with the drawn cells
           extracted
B-1        the whole of ``.ci/run`` on a fresh clone of 4f841f9 with CI=true and no HOME, under GNU ``time``,
           with tests/cases/reference.sp run alone before and after it
N-1        the whole of ``.ci/run`` on a fresh clone of 50edd6b (attempts 2, 3 and 5), which prints the quotient
N-2        as N-1, on a fresh clone of 5913937 (attempts 2 and 5)
B-2        as B-1, with the reference deck on every core at once before and after it, started with F-1
F-1        as N-1, on a fresh clone of 93ad81d, started with B-2
F-2        as N-1, on a fresh clone of 545b76d, alone
G-1        ``time bash .ci/run`` on a fresh clone of c693421 with CI=true and an empty HOME, alone
G-2        as G-1, on a fresh clone of e9daf06
G-3        as G-1, on a fresh clone of e3ff854
G-4        as G-1, on a fresh clone of a113823
G-5        as G-1, on a fresh clone of 1e6cf68
G-6        as G-1, on a fresh clone of 6b22a01
G-7        as G-1, on a fresh clone of b904e59
SS-1       corners/step_study.tcl on ratio.dat and dem.dat of the nominal runs at slow_cold, k = 2, and of sample 1,
           all of B-1 (``make step-study`` runs the same benches anew)
MS-1       the deck of sample 1 of B-1 rerun by hand with each change of section 4.3, three or four at once beside
           B-1, N-1 or each other
T-1        the decks of attempts 0, 2, 3 and 4 (0.2 ns) of MS-1, four at once with nothing else but the end of B-1
PROF-1     the decks of attempts 2 and 3 run by hand to 20 us with ``rusage all``
CONF-1     ``signoff sim signoff/sopra_ratio.toml BENCH --corner CORNER --samples 0`` on attempts 2, 3 and 5 with
           50 ps clock edges, for ratio and model at tt, atest and supply at tt
CONF-2     as CONF-1 for the model at tt with 2 ns edges, with and without KLU
WS-1       ``make wiring-study``, every layout of section 5 at slow_cold and fast_hot
MESH-1     layout/wiring.py on the drawn pair with WIRING_HMAX of 0.5, 0.25 and 0.125, each netlist run by
           ``signoff sim corners/wiring.toml wiring --corner slow_cold --samples 0``, reduced and unreduced, and
           unreduced with every resistance scaled by 1e-6
CORE-2     ``signoff run signoff/core.toml`` on the pair with its feed and sense split
CORE-3     as CORE-2, with unit_array's strapped VDD rail as well
UP-1       ``python3 corners/unit_paths.py build/layout/unit_array.gds build/wiring``, then ``python3
           layout/wiring.py build/wiring/unit_array.gds unit_array build/wiring/unit_array.nodes
           build/wiring/unit_array_wiring.spice`` and ``signoff sim corners/unit_paths.toml unit_paths --corner
           CORNER --samples 0`` at tt, slow_cold and fast_hot, one at a time, on unit_array as first drawn (commit
           4133783)
UP-2, 3    as UP-1 at tt, with a second VDD point at the rail's right end, or the VDD point moved to the centre, in
           build/wiring/unit_array.nodes by hand
UP-4..8    as UP-1 at tt, on the trial drawings of section 6.2
UP-9       as UP-1 on the kept drawing
UP-10      as UP-9 at tt with WIRING_HMAX=0.25
UP-11      the deck of UP-9 at tt rerun by hand with reltol 1e-6, vntol 1e-9 and abstol 1e-15
UP-12      ``make unit-paths`` on the kept drawing, with the channels left out by layout/wiring.py
UP-DEM     ``signoff sim signoff/sopra_ratio.toml dem --corner fast_hot --samples 0 --at temp=0 --at ksel=1``,
           extracted core with the kept drawing, beside UP-9
TS-11      ``make ratio-sweep STUDY_JOBS=2`` with the VBE figures, extracted core. The sweep's configuration includes
           the main one, so each of its twelve corners also ran once at 0 C for the cold-fast rows' setting, 24 runs
DP-12      ``make datasheet-plots`` after TS-11, with the model's whole-period transition charges
MW-1       ``signoff sim signoff/sopra_ratio.toml model --corner CORNER --samples 0`` at tt, slow_cold and
           fast_hot, one at a time, with the whole-period transition charges
MW-2       ``signoff sim signoff/sopra_ratio.toml modulator --corner tt`` with the same model
MW-3       ``signoff sim signoff/sopra_ratio.toml dem`` at tt (k = 2) and at fast_hot with ``--at temp=0 --at
           ksel=1``, and the model bench at tt, on a copy with tests/faults/steer_pullup_long.patch applied
MW-4       the model bench at tt on a copy with tests/faults/s1_switch_narrow.patch applied, and signoff's own fault
           check on a copy that lists that fault alone
SW-1       switch_match on the schematic at tt with the S1 switches 0.3 um and 0.13 um long, 0.5 um wide and 2 um long,
           and the sampler's transmission gate in DC operating points at each corner
DF-1       ``signoff sim signoff/sopra_ratio.toml dem --corner fast_hot --samples 0 --at ksel=1 --at temp=0`` on a
           copy with tests/faults/driver_strengths_swapped.patch applied
SP-0       the first sampler deck at tt, k = 1, whose DVBE sampler also carried the VBE sampler's switch to ground,
           held open
SP-1       ``signoff sim signoff/sopra_ratio.toml sampler --corner CORNER --samples 0 --at ksel=0`` at tt,
           slow_cold and fast_hot with 4 um switches, and at tt with ``--at sampler_on=0``
SP-2       ``signoff sim corners/sampler.toml sampler`` over the capacitor lists of ``make sampler-study``, with
           4 um switches, 31 runs
SP-3       as SP-1 at fast_hot with ``--at switch_w=0.3e-6,0.5e-6`` and at slow_cold with 0.3 um
SP-4       ``make sampler-study SAMPLER_JOBS=2``, the four sweeps side by side, with the switch 0.3 um wide per pF
           and the capacitor's 1 TOhm path to ground. A first try without that path stopped at the operating
           point in five DVBE runs at tt
PD-1       ``make power-down`` before the sequencer's restart change
PD-2       the logic and Liberty steps of ``make power-down`` rerun after the restart change, with the core step of
           PD-1, through corners/power_down.tcl
WU-1, 2    ``signoff sim signoff/sopra_ratio.toml wakeup --corner slow_cold --samples 0 --at ksel=K``, k = 1 and 2,
           before the restart change, EN rising 2.7 DEM periods before the sample edge
WK-1       ``make wakeup-sweep`` before the restart change, with one cycle fewer in each run
WU-3       as WU-1 with ``--at ksel=0,1 -j 2`` after the restart change, EN rising 3.25 DEM periods before the edge
WK-2       ``make wakeup-sweep POWER_JOBS=2`` after the restart change
=========  =========================================================================================================
