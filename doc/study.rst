=====================================
Sizing Study of the Baseband VGA
=====================================

The study sizes the VGA's units from the specification before any schematic
is drawn. It first checks the analysis of Section II of the self-compensated
triode paper on the sky130A models, and then sizes the variable-gain unit.
``make study`` reruns every part and writes its figures to ``build/study/``.
The committed sizes are in ``blocks/vga/sizes.toml``, and
``tests/test_sizes.py`` holds them to the study's constraints.

1 Pseudo-Exponential Range
==========================

The triode input transistor of the VGU gives a transconductance proportional
to :math:`f(x) = -x + \sqrt{x^2 + 1}`, where :math:`x` is the normalised
overdrive of eq. (8) in Section II.A of the self-compensated triode paper.
The gain is dB-linear in the control voltage only as far as :math:`f(x)`
follows :math:`e^{-x}`. The deviation
:math:`20 \log_{10}\left(f(x)\, e^{x}\right)` is odd in :math:`x` and rises
monotonically, so the range within a given limit is symmetric about zero and
has a single edge, found by root search.

1.1 Results
-----------

The table below gives the figures of ``make study`` at commit 9f192f0 for the
0.5 dB limit of the paper. The spans are the gain range of each function in dB
over the stated interval.

==========================================  ==================
Figure                                      Value
==========================================  ==================
Deviation at x = 0.75                       0.494 dB
x range within 0.5 dB                       -0.7535 to 0.7535
Span of f(x) over that range                12.09 dB
Span of e^-x over that range                13.09 dB
Span of f(x) over -0.75 to 0.75             12.04 dB
Span of e^-x over -0.75 to 0.75             13.03 dB
==========================================  ==================

The range agrees with the -0.75 to 0.75 printed in the paper. The printed gain
range of 13 dB is the span of :math:`e^{-x}` (13.03 dB), not that of
:math:`f(x)`, which spans 12.04 dB over the same interval. The transistor
follows :math:`f(x)`, so the transconductance alone gives about 12 dB within
0.5 dB.
The two spans differ by twice the deviation at the edge of the interval.

1.2 Hand Check
--------------

At :math:`x = 0.75`, :math:`f = 0.5` and :math:`e^{-0.75} = 0.4724`, a
deviation of 0.494 dB. Over -0.75 to 0.75, :math:`f(x)` runs from 2 to 0.5,
a span of :math:`20 \log_{10} 4 = 12.04` dB, and :math:`e^{-x}` spans
:math:`1.5 \times 8.686 = 13.03` dB. The tests hold the code to these values.

2 Mobility Degradation in the Triode Region
===========================================

The VGU input pair works in the triode region at a high overdrive, where the
carrier mobility falls with the vertical field. Section II.B of the
self-compensated triode paper models the drain current by eq. (14),

.. math::

   I_D = \frac{\alpha K (V_{GS} - V_{TH}) V_{DS}}{1 + \theta (V_{GS} - V_{TH})},
   \qquad K = \mu C_{ox} W / L

where :math:`\theta` describes the mobility degradation and :math:`\alpha` is
a fitting factor. The paper gives :math:`\theta = 0.54` and
:math:`\alpha = 0.75` for its 65 nm process. This section fits both to the
sky130 nfet_01v8 at the kit's minimum length of 0.15 um, at 0.25 um, the
length that the VGU sizing of Section 3 commits, and at 0.5 um.

2.1 Sweep
---------

The device is sky130_fd_pr__nfet_01v8 with W = 1 um and nf = 1, with source
and body at ground, at the tt corner and 27 C. A nested DC sweep runs VDS from
25 mV to 1.8 V in 25 mV steps and VGS from 0 to 1.8 V in 50 mV steps. The fit
uses the points in the triode region of the VGU, VGS of VTH + 0.1 V or more and
VDS no higher than VGS - VTH. The sweep file must hold every point of the grid
in order, and a missing, empty, short, ragged or non-numeric file stops the run.

2.2 Threshold and K
-------------------

VTH is the threshold that the model reports at its operating point with
VDS = 50 mV and VBS = 0. It is held fixed in the fit. Alpha and K appear only
as a product, so K is fixed from the model card:

- u0 is the low-field mobility of the model bin that the instance uses, with
  its length, width and area terms evaluated at the device's Leff and Weff,
  and scaled from the card's nominal temperature to 27 C by the bin's ute.
- Cox is epsrox times the vacuum permittivity over toxe.
- W/L is the drawn ratio, because the VGU sizing works in drawn dimensions.

The card values come from the simulator's listing of the instance's model,
and Leff and Weff from its operating point. Alpha therefore also carries the
ratio of drawn to effective dimensions and the source and drain resistance
of the model.

2.3 Results
-----------

Theta and alpha are fitted by least squares on the relative current error,
first to eq. (14) as printed and then with the :math:`-V_{DS}^2/2` term of
eq. (1) inside the bracket. The table below gives the figures of
``make study`` at commit 3a4861f. The errors are those of the model current
against the simulated current over the fitted points.

====================  ============  ============  ============
Figure                L = 0.15 um   L = 0.25 um   L = 0.5 um
====================  ============  ============  ============
VTH (V)               0.770         0.713         0.642
K (mA/V²)             1.478         0.843         0.371
Points                437           480           550
**Eq. (14)**
Theta (1/V)           1.49          0.84          0.37
Alpha                 1.04          0.91          0.90
RMS error             28.0 %        26.5 %        24.9 %
Worst error           48.1 %        47.7 %        46.8 %
**With -VDS²/2**
Theta (1/V)           1.28          0.71          0.34
Alpha                 1.49          1.30          1.32
RMS error             10.0 %        8.2 %         6.1 %
Worst error           20.0 %        15.8 %        12.1 %
====================  ============  ============  ============

The form with the :math:`-V_{DS}^2/2` term fits better at every length. As
printed, eq. (14) rises linearly in VDS up to the edge of the triode region,
while the simulated current flattens there. The printed fit is therefore low
at the smallest VDS and high near VDS = VGS - VTH, by up to 48 %. The error
left with the extra term has the same pattern and grows with the overdrive.

Theta at 0.15 um is 2.4 to 2.8 times the paper's value, theta at 0.25 um is
1.3 to 1.5 times it and theta at 0.5 um is below it. Alpha exceeds 0.75 in every case. The paper's values are a
comparison only, because its process differs and it does not give the bias
range of its fit. The fitted values depend on the fitted region, so the VGU
sizing must use them only inside the region of Section 2.1.

3 VGU Sizing
============

The variable-gain unit (VGU) is an nfet_01v8 pair whose gates sit at VCTRL,
on a PTAT tail, with a source-follower load on each side. Each follower gate
returns to VBL through a resistor, so the output common mode is VBL less the
follower's VGS. As VCTRL rises past the output common mode plus the pair's
threshold, the pair enters the triode region, its gm falls and its gds rises,
and the gain falls nearly linearly in dB (Section II.B of the
self-compensated triode paper). This section sizes the pair, the tail, the
follower and its gate resistor, and sets VBL. Every figure below comes from
``make study`` at commit fdaad11.

3.1 Requirements
----------------

The unit is held to the requirements below. Both VGUs share VCTRL, so the
VCTRL window of the block is that of one unit and its span and error are
twice the unit's.

============================  ==========================================
Quantity                      Requirement
============================  ==========================================
Gain error                    0.75 dB over 15 dB or more (aim 0.5 dB over 20 dB)
VCTRL window top              1.65 V or lower at every corner
VCTRL window width            0.4 V or more
Gain slope                    100 dB/V or less
Bandwidth                     1 GHz or more, lowest over the window
Tail current                  300 to 400 uA typical, PTAT
VBL                           1.25 to 1.3 V
Output common mode            0.55 to 0.7 V
Pair devices                  nf = 1 units, W 0.42 um or more, L 0.15 um or more
Pair arrangement              even units per side in ABBA/BAAB rows, one dummy each row end
============================  ==========================================

3.2 Unit Testbench
------------------

Each unit in the testbench has every pair unit as its own instance. An ideal
reference current feeds an nfet_01v8 mirror of 32/0.5 um for both the
reference and the output device, the gate resistors are ideal, and each
output carries 200 fF. A DC sweep of VCTRL from 0 to 1.8 V in 10 mV steps
records the output common mode and the tail node and current. At every step
an AC sweep from 1 MHz to 5 GHz at 20 points per decade gives the
differential gain. The 10 MHz gain is interpolated in log frequency, because
the simulator spaces the points evenly between the two ends of the sweep.

Up to twelve independent units share one VCTRL source in one deck, one
process per corner, because loading the models takes most of the run time.

The window is the widest falling window of the 10 MHz characteristic within
0.75 dB of its least-squares line, from the gain maximum upward, by the
definition of the testbenches with the unit's limit of 0.75 dB. The
bandwidth is the upper -3 dB frequency relative to the 10 MHz gain, lowest
over the settings inside the window. The output common mode is the mean over
the window.

The tail reference follows the PTAT current. It is 0.7 times typical at
ss_cold and 1.36 times at ff_hot. The other two corners keep the process
factor of the same corner pair and scale it by their absolute temperature,
which gives the factors in the table below.

=========  ===========  =============
Corner     Tail factor  Tail (uA)
=========  ===========  =============
tt         1.000        350
ss_cold    0.700        245
ss_hot     1.075        376
ff_cold    0.885        310
ff_hot     1.360        476
=========  ===========  =============

3.3 Prediction
--------------

Each side of the pair carries half the tail current :math:`I_D`, and its drain
sits at the output common mode :math:`V_D`. With the drain current of
eq. (14), the drain-source and overdrive voltages of eqs. (17) and (18) are

.. math::

   V_{DS}, V_{OV} = \frac{1}{2}\left[\mp(V_G - V_{TH} - V_D) + \frac{\theta I_D}{\alpha K}
   + \sqrt{\left(V_G - V_D - V_{TH} + \frac{\theta I_D}{\alpha K}\right)^2 + \frac{4 I_D}{\alpha K}}\,\right]

and gm follows from eq. (15) and gds from the derivative of eq. (14) in
:math:`V_{DS}`. The gain is gm over the sum of gds, the 200 fF load and the
follower admittance of eq. (20), in which gmb is added to gm. K is the
per-side value, :math:`\mu C_{ox} W/L` times the units per side.

VTH, K, theta and alpha are fitted at each corner to one pair unit of the
committed size by the procedure of Section 2, because the mobility study
covers W = 1 um and the tt corner only. Its procedure run
on its own device at tt reproduces its VTH, K, theta and alpha exactly. The
follower's source voltage, gm, gmb, gds and Cgs come from an operating point
of one follower carrying :math:`I_D` with its gate at VBL. The printed
eq. (14) has no saturation, so the predicted curve starts at the triode edge
:math:`V_{CTRL} = V_{TH} + V_D`.

A second prediction keeps the :math:`-V_{DS}^2/2` term of eq. (1) inside
eq. (14), with the theta and alpha fitted to that form. Its gds vanishes at
the triode edge and the side saturates below it.

The device figures behind the prediction are given in the table below. VTH
and K are those of one pair unit, and the RMS errors are those of the fitted
current against the swept current. Primed figures belong to the form with
the :math:`-V_{DS}^2/2` term. VD, gm plus gmb and the follower VTH are taken
at the follower's operating point, with its body effect.

=========  =====  =======  =====  =====  =====  ======  ======  =====  =====  ======  ========
Corner     VTH    K unit   Theta  Alpha  RMS    Theta'  Alpha'  RMS'   VD     gm+gmb  Follower
           (V)    (mA/V²)                (%)                    (%)    (V)    (mS)    VTH (V)
=========  =====  =======  =====  =====  =====  ======  ======  =====  =====  ======  ========
tt         0.697  1.043    0.79   1.08   27.3   0.70    1.59    8.8    0.331  1.57    0.772
ss_cold    0.772  1.244    1.01   1.18   29.2   0.89    1.73    11.0   0.304  1.43    0.848
ss_hot     0.671  0.893    0.57   0.87   25.8   0.52    1.28    7.1    0.284  1.43    0.745
ff_cold    0.730  1.318    1.22   1.41   29.0   0.98    1.95    11.6   0.388  1.87    0.802
ff_hot     0.629  0.925    0.72   1.08   25.7   0.59    1.51    7.7    0.360  1.75    0.706
=========  =====  =======  =====  =====  =====  ======  ======  =====  =====  ======  ========

3.4 Search
----------

The search runs a fixed grid of twelve candidates in the order of the table
below, with four units per side, a 350 uA tail, VBL = 1.25 V, a follower
length of 0.15 um and an 8 kOhm gate resistor. The follower length is the
kit minimum because a longer follower lowers the output common mode, which
is already below its range. VBL is at the low end of its range because the
window top is the binding limit. A candidate passes when the window holds
15 dB or more, its top is at 1.65 V or lower, it is 0.4 V wide or more, its
slope is 100 dB/V or less and its bandwidth is 1 GHz or more, at tt, ss_cold
and ff_hot. The window is narrowest at ss_cold and highest at ff_hot, so
these two corners bind.

The passing candidates are ranked by the smaller of the two VCTRL margins,
on the top and on the width, then by the error over 20 dB. In rank order, at
most three are given their gate resistor and run at all five corners, and
the first that passes everywhere is chosen. The table below lists the
screen.

=====  ======  ========  =====  ======  =======  ======  =====  ================================
L      Unit W  Follower  c      Top tt  Top      Top     Width  Result
(um)   (um)    W (um)           (V)     ss_cold  ff_hot  (V)
=====  ======  ========  =====  ======  =======  ======  =====  ================================
0.15   1.0     3.5       0.935  1.60    1.55     1.62    0.39   width at ss_cold
0.15   1.0     4.0       1.000  1.63    1.57     1.67    0.40   top at ff_hot
0.15   1.0     5.0       1.118  1.67    1.61     1.72    0.42   top at tt and ff_hot
0.15   1.25    3.5       0.837  1.54    1.51     1.55    0.36   width at ss_cold
0.15   1.25    4.0       0.894  1.57    1.53     1.60    0.37   width at ss_cold
0.15   1.25    5.0       1.000  1.61    1.55     1.65    0.36   width at ss_cold
0.25   1.5     3.5       0.986  1.57    1.51     1.60    0.41   passes, margin 10 mV
0.25   1.5     4.0       1.054  1.60    1.53     1.66    0.42   top at ff_hot
0.25   1.5     5.0       1.179  1.65    1.57     1.72    0.44   top at ff_hot
0.25   1.75    3.5       0.913  1.53    1.48     1.56    0.39   width at ss_cold
0.25   1.75    4.0       0.976  1.56    1.50     1.61    0.39   width at ss_cold
0.25   1.75    5.0       1.091  1.61    1.53     1.67    0.40   top at ff_hot
=====  ======  ========  =====  ======  =======  ======  =====  ================================

A wider follower raises the output common mode and with it the whole
window. A wider or shorter pair lowers the window but steepens it at
ss_cold, where the tail runs at 0.7 times, until the window is narrower than
0.4 V. One candidate passes, with 10 mV of margin on the width at ss_cold and
50 mV on the top at ff_hot. The tail sets the window little (Section 3.9), so
it is held at 350 uA to leave room in the supply budget.

3.5 Gate Resistor and Load Ratio
--------------------------------

The gate resistor sets the active-inductor peaking and leaves the 10 MHz gain
unchanged, so it is chosen after the screen. The smallest value of 4, 8, 16
and 32 kOhm is taken whose lowest bandwidth at ss_hot and ff_cold is 1.2 GHz
or more with 1 dB of peaking or less. The 0.2 GHz above the goal is held for
the junction and wiring capacitance of the layout. No value reaches it, so
the value with the most bandwidth within 1 dB of peaking is taken, as the
table below shows.

=============  ================  ============
Gate resistor  Lowest bandwidth  Peaking
(kOhm)         (GHz)             (dB)
=============  ================  ============
4              0.84              0.00
8              0.89              0.00
16             1.01              0.22
32             1.18              0.89
=============  ================  ============

The follower width is then scanned about the chosen size at ss_cold, ss_hot
and ff_hot, as the table below shows for the scan about 3.5 um. The screen's
3.5 um falls short of the 1.2 GHz aim at ss_hot, with 1.18 GHz. The study
therefore takes 3.75 um, the smallest width of the scan that passes and
reaches the aim, with 1.27 GHz, and confirms it at all five corners.

========  =====  ==========  ==========  ==========  =========  =================
Follower  c      ss_cold     ss_hot      ff_hot      Bandwidth  Result
W (um)           window (V)  window (V)  window (V)  (GHz)
========  =====  ==========  ==========  ==========  =========  =================
2.50      0.833  1.06-1.45   0.96-1.39   0.96-1.45   0.84       width, bandwidth
2.75      0.874  1.07-1.47   0.97-1.42   0.97-1.48   0.94       bandwidth
3.00      0.913  1.08-1.49   0.97-1.46   0.98-1.51   1.01       passes
3.25      0.950  1.09-1.50   0.98-1.48   0.99-1.56   1.11       passes
3.50      0.986  1.10-1.51   0.98-1.51   1.01-1.60   1.18       passes
3.75      1.021  1.10-1.52   0.99-1.52   1.02-1.63   1.27       passes
4.00      1.054  1.11-1.53   0.99-1.55   1.03-1.66   1.32       top at ff_hot
========  =====  ==========  ==========  ==========  =========  =================

The scan is repeated about 3.75 um. It gives the same figures from 2.75 to
4.00 um, and 4.25 um misses the window top at ff_hot with 1.68 V. In it the
load ratio c = sqrt(K2/K1) of eq. (13) passes from 0.913 to 1.021, and the
committed sizes must lie in that band. Below it the bandwidth at ss_hot
falls under 1 GHz, and above it the window top at ff_hot passes 1.65 V. The
committed c = 1.021 lies at the top of the passing band, so the band now
ends at the chosen size.

3.6 Committed Sizes
-------------------

The committed sizes in blocks/vga/sizes.toml are given in the table below.

===================  ============  ==========================================
Item                 Value         Note
===================  ============  ==========================================
Pair unit W/L        1.5/0.25 um   nf = 1, 6 um per side
Units per side       4             rows ABBA and BAAB
Dummies              1             each row end
Tail                 350 uA        typical, PTAT
Follower W/L         3.75/0.15 um  nf = 1
Load ratio c         1.021         sqrt(K2/K1) from drawn W/L
Gate resistor        32 kOhm       pfet_01v8 in triode plus res_high_po
VBL                  1.25 V
===================  ============  ==========================================

3.7 Results per Corner
----------------------

The table below gives the simulated and predicted figures of the committed
sizes. The prediction is that of the printed eq. (14), and the line below it
is the form with the :math:`-V_{DS}^2/2` term.

=========  ==========  ==========  =====  ========  =====  ========  =========  ======
Corner     Source      Window (V)  Span   Slope     Error  Error     Bandwidth  Output
                                   (dB)   (dB/V)    (dB)   20 dB     (GHz)      CM (V)
=========  ==========  ==========  =====  ========  =====  ========  =========  ======
tt         simulated   1.05-1.58   21.2   -40.1     0.71   0.65      1.69       0.347
           eq. (14)    1.03-1.65   16.5   -26.6     0.73   -         3.09       0.331
           with VDS²   1.01-1.33   16.9   -52.8     0.72   1.08      2.31       0.331
ss_cold    simulated   1.10-1.52   21.7   -51.8     0.74   0.61      1.64       0.313
           eq. (14)    1.08-1.54   16.6   -36.1     0.75   1.22      2.84       0.304
           with VDS²   1.06-1.30   17.4   -72.6     0.74   1.07      2.08       0.304
ss_hot     simulated   0.99-1.52   19.7   -37.3     0.72   0.75      1.27       0.317
           eq. (14)    0.96-1.74   16.5   -21.1     0.74   -         2.76       0.284
           with VDS²   0.92-1.33   17.1   -41.8     0.74   1.04      2.07       0.284
ff_cold    simulated   1.16-1.60   21.4   -48.6     0.71   0.63      2.24       0.395
           eq. (14)    1.12-1.57   16.4   -36.3     0.72   1.22      3.71       0.388
           with VDS²   1.10-1.34   16.7   -69.4     0.72   1.07      2.81       0.388
ff_hot     simulated   1.02-1.63   20.6   -33.8     0.73   0.66      1.78       0.384
           eq. (14)    0.99-1.76   16.5   -21.4     0.74   -         3.46       0.360
           with VDS²   0.96-1.38   17.1   -40.7     0.74   1.08      2.63       0.360
=========  ==========  ==========  =====  ========  =====  ========  =========  ======

Simulated, the unit holds 19.7 to 21.7 dB within 0.75 dB at every corner,
with its window between 0.99 and 1.63 V and a slope of 34 to 52 dB/V. The
error over 15 dB is 0.27 to 0.38 dB. The error over 20 dB is 0.61 to 0.75 dB,
so the aim of 0.5 dB over 20 dB is not reached, and the widest window within
0.5 dB spans 16.7 to 18.8 dB. The peaking inside the window is 0.92 dB or
less at four corners and 1.20 dB at ff_cold, which is above the 1 dB that
the gate resistor was chosen for at 3.5 um. No corner stopped ngspice.

3.8 Prediction Against Simulation
---------------------------------

The predicted window starts 20 to 40 mV below the simulated one at every
corner. The start is the triode edge, which depends only on VTH and the
output common mode, and both come from the same device models.

The span and slope differ widely. The printed eq. (14) has no
:math:`-V_{DS}^2/2` term, so at the triode edge its gds is
:math:`\alpha K V_{OV}/(1 + \theta V_{OV})` instead of zero. The predicted
gain at the bottom of the window is then -10.7 to -11.3 dB, against -3.2 to
-4.5 dB simulated, and the curve falls at 21 to 36 dB/V instead of 34 to
52 dB/V. The prediction therefore gives 16.4 to 16.6 dB within 0.75 dB against
19.7 to 21.7 dB, and its window top lies between 30 mV below and 220 mV above
the simulated one. With the :math:`-V_{DS}^2/2` term the gain at the edge is
0.9 to 2.2 dB above the simulated one, but the knee is sharp, the fall is
steeper than simulated and the window ends 190 to 260 mV early. The
simulated knee is softer than either model, because near the edge the pair
runs in moderate inversion and its channel is short. Two further causes make
the prediction depart. The fit of theta and alpha runs over the whole triode
region and leaves 26 to 29 % RMS current error in the printed form. The
prediction also assumes the full PTAT current, while the simulated tail
mirror falls into its triode region at the bottom of the window
(Section 3.9).

The predicted bandwidth is 1.7 to 2.2 times the simulated one, because the
prediction counts the 200 fF load and the follower's Cgs only. The simulated
outputs also carry the pair's gate-drain and junction capacitance and the
follower's junction capacitance.

At ss_cold the printed prediction places the window top at 1.54 V against
1.52 V simulated and gives 16.6 dB against 21.7 dB, so it checks the top and
the span on the safe side. Its slope of 36.1 dB/V is lower than the 51.8 dB/V
simulated, so the slope check of the committed sizes leans on the simulated
margin to 100 dB/V.

3.9 Operating Point
-------------------

The table below gives the operating point of the committed sizes at the
bottom of the window.

=========  ======  ===========  ===============  ===============  =========
Corner     PTAT    Tail node    Tail current at  Tail current at  Gain max
           (uA)    at low (V)   low (uA)         top (uA)         (dB)
=========  ======  ===========  ===============  ===============  =========
tt         350     0.122        250              318              -3.6
ss_cold    245     0.137        201              222              -3.6
ss_hot     376     0.087        193              323              -3.2
ff_cold    310     0.209        273              288              -4.5
ff_hot     476     0.122        295              428              -3.7
=========  ======  ===========  ===============  ===============  =========

The output common mode is 0.31 to 0.40 V at every corner, which misses its
range of 0.55 to 0.7 V. The follower threshold with its body effect is 0.71
to 0.85 V (Section 3.3), so even at VBL = 1.3 V a common mode of 0.55 V needs
the follower at or below its threshold, and at ss_cold 1.3 V less 0.85 V
leaves 0.45 V. Raising the common mode also moves the triode edge up nearly
one for one, so a common mode of 0.55 V puts the window top above the rail.
The tail node sits below the output common mode by the pair's VDS, at 0.09
to 0.21 V at the bottom of the window, so the tail mirror is in its triode
region there and carries 51 to 88 % of the PTAT current.

The table below gives the committed sizes with the tail at 300 and 400 uA
and with two stronger tail mirrors, at the binding corners.

=========  =========  ===========  ==========  =====  ======
Corner     Tail (uA)  Mirror (um)  Window (V)  Span   Slope
                                               (dB)   (dB/V)
=========  =========  ===========  ==========  =====  ======
ss_cold    350        32/0.5       1.10-1.52   21.7   -51.8
ss_cold    300        32/0.5       1.12-1.52   21.9   -54.7
ss_cold    400        32/0.5       1.09-1.53   21.8   -49.4
ss_cold    350        64/0.5       1.10-1.53   22.1   -51.4
ss_cold    350        32/0.25      1.11-1.52   21.8   -53.1
ss_hot     350        32/0.5       0.99-1.52   19.7   -37.3
ss_hot     350        64/0.5       0.97-1.55   20.8   -35.8
ss_hot     350        32/0.25      0.98-1.55   20.8   -36.4
ff_hot     350        32/0.5       1.02-1.63   20.6   -33.8
ff_hot     300        32/0.5       1.03-1.64   21.3   -35.0
ff_hot     400        32/0.5       1.00-1.63   20.6   -32.7
ff_hot     350        64/0.5       1.01-1.65   21.1   -32.9
ff_hot     350        32/0.25      1.02-1.65   21.2   -33.7
=========  =========  ===========  ==========  =====  ======

Neither edge of the window moves by more than 30 mV, so the window does not
hinge on the tail or its mirror. Both stronger mirrors raise the window top
at ff_hot to 1.65 V, the limit itself. The bias cell must still size its own
tail mirror for this low tail node.

The maximum gain of the unit is -3.2 to -4.5 dB, which misses the +2 dB of the
gain budget by 5.2 to 6.5 dB. The unit slope reaches 51.8 dB/V at ss_cold, so
the chain of two units falls at about 104 dB/V there, above the block's
100 dB/V. The simulated bandwidth at ss_hot is 1.27 GHz, so 0.27 GHz is left
for the layout's capacitance.

3.10 VBL From a PTAT Current
----------------------------

If VBL is made by the PTAT current in a resistor, it moves with absolute
temperature from 1.25 V at 27 C to 0.97 V at -40 C and 1.49 V at 85 C. The
table below gives the committed sizes at ss_cold and ss_hot with those
values against VBL = 1.25 V.

=========  =====  ==========  =====  ======  =====  =========  ======
Corner     VBL    Window (V)  Span   Slope   Error  Bandwidth  Output
           (V)                (dB)   (dB/V)  (dB)   (GHz)      CM (V)
=========  =====  ==========  =====  ======  =====  =========  ======
ss_cold    1.25   1.10-1.52   21.7   -51.8   0.74   1.64       0.313
ss_cold    0.97   0.86-1.16   20.3   -67.5   0.75   0.64       0.121
ss_hot     1.25   0.99-1.52   19.7   -37.3   0.72   1.27       0.317
ss_hot     1.49   1.21-1.80   20.0   -33.9   0.69   1.65       0.500
=========  =====  ==========  =====  ======  =====  =========  ======

At -40 C the output common mode falls to 0.12 V, the tail node to 0.02 V and
the tail current at the bottom of the window to 57 uA of 245 uA. The window
is then 0.30 V wide and the bandwidth 0.64 GHz, both below their limits. At
85 C the window moves up by 0.22 V at its bottom and runs into the end of the
sweep at 1.8 V, where it is cut off inside its error limit. Both ends of the
case are confirmed, so VBL must be held near 1.25 V over temperature and must
not be taken from the PTAT current through a resistor alone. The window
follows VBL nearly one for one, and the 20 mV of top margin at ff_hot bounds
how far VBL may rise.

4 Layout of the VGU Input Pair
==============================

The cell vgu_pair draws the committed pair with the ``DiffPair`` primitive.
Its eight units of 1.5/0.25 um lie in two rows, ABBA over BAAB, with one
dummy at each row end, so the centroids of both sides coincide. The gate
contacts of the upper row face up and those of the lower row face down, and
the sources and drains of both rows meet in a channel of five met2 tracks
between the rows (two per output and the shared source strap TAIL). The
gate tracks lie outside the rows, INN outermost at the top and INP outermost
at the bottom, and met1 columns at the sides join the upper and lower tracks
of each net. The dummies are tied to the ring on li. One closed p-tap ring of
diffusion, licon, li and met1 surrounds the whole pair and carries VSS.

The table below gives the figures of ``make``, whose last step is
``signoff run signoff/vga.toml``, at commit 941ff27. The build
prints the area of the ring's outer box grown by the 0.125 um of p+ implant
past the tap, and signoff reports the bounding box of the GDS, so the two are
computed independently.

=================================  ==============
Figure                             Value
=================================  ==============
Size from the build                11.55 x 12.03 um
Area from the build                138.9 um²
Area from signoff (area_um2)       138.95 um²
Devices matched by LVS             12 (8 units, 4 dummies)
Wiring capacitance (wiring_fF)     22.4 fF
=================================  ==============

The wiring capacitance of the extracted netlist is given per net pair in the
table below. The two outputs load within 0.5 % of each other, and both gates
see 3.074 fF to VSS. The coupling of each gate to the drain of its own side
less that to the other drain is 0.460 fF on INP and 0.455 fF on INN. INP
carries 0.08 fF more to TAIL than INN.

=====================  ==========  =====================  ==========
Net pair               (fF)        Net pair               (fF)
=====================  ==========  =====================  ==========
INP to VSS             3.074       INN to VSS             3.074
INP to OUTN            0.567       INN to OUTP            0.605
INP to OUTP            0.107       INN to OUTN            0.150
INP to TAIL            0.276       INN to TAIL            0.195
OUTN to TAIL           3.366       OUTP to TAIL           3.353
OUTN to VSS            0.814       OUTP to VSS            0.818
INP to INN             2.659       OUTN to OUTP           2.355
TAIL to VSS            0.993
=====================  ==========  =====================  ==========

5 The VGU Cell
==============

The cell vgu joins vgu_pair, its tail and its two active-inductor loads. The
pair's drains are the outputs, and each output is held by a source follower
of 3.75/0.15 um whose drain is at VDD. The follower's gate returns to VBL
through a pfet_01v8 in triode in series with a res_high_po string, which is
the gate resistor of the study. The pfet lies on the VBL side, so its channel
capacitance loads VBL and not the follower's gate, and its gate is at VSS and
its well at VDD. The tail is a ``Mirror`` output of eight units whose gate is
the port VBN. No ideal element is in the cell.

5.1 Ports and Devices
---------------------

The cell has the ports below.

=====  =========  ==================================================
Port   Direction  Description
=====  =========  ==================================================
INP    input      gate of side A, biased at VCTRL
INN    input      gate of side B, biased at VCTRL
OUTP   output     drain of side B and source of its follower
OUTN   output     drain of side A and source of its follower
VBL    bias       load bias of 1.25 V, returns both gate resistors
VBN    bias       gate of the tail mirror, from a diode of the same units
VDD    supply     1.8 V
VSS    supply     ground, every p-tap ring and the pfet gates
=====  =========  ==================================================

The drawn devices are given in the table below. The gate resistor is 34.4
kOhm at tt, measured with 1 uA through the cell's own pfet and string
(``test_gate_resistor_matches_the_study_at_tt`` in
``tests/test_vgu_cell.py``), against the study's 32 kOhm.

=================  =====================================  ====================
Part               Devices                                Size
=================  =====================================  ====================
Pair               vgu_pair, 4 units per side, 4 dummies  1.5/0.25 um each
Tail               8 units in one row, 2 dummies          4/0.5 um each
Followers          2 nfet_01v8                            3.75/0.15 um
Gate pfets         2 pfet_01v8                            4/0.5 um
Gate strings       2 res_high_po, 2 segments, 2 dummies   0.35 x 10 um each
=================  =====================================  ====================

5.2 Layout
----------

The blocks are stacked and left-aligned: the tail at the bottom, the pair
above it, the followers, the two strings side by side, and the pfets in an
n-tap ring at the top. Each block keeps to met2 and below inside its own
ring, and the nets between blocks run as met3 columns that drop onto the
blocks' met2 tracks through via stacks. Adjacent p-tap rings are joined on
met1 at their left corners. The pfet gates reach VSS by a met2 run down the
left edge, and the followers' drain track runs out on met2 to the right and
up to the n-tap ring, which carries VDD.

Each follower sits under its string, with its gate straight below the
string's end, and its gate and source tracks stay under the device. The
first layout spread both followers under the two strings with full-width
gate tracks, which put 1.4 fF between the two gates and 1.7 to 2.0 fF from
each gate to VSS. With the follower of 3.5 um, the lowest bandwidth at
ss_hot was then 908 MHz after extraction, and 981 MHz with the short tracks.
Both runs were ``signoff run signoff/vga.toml`` on a tree between commits
292220b and 5159406 that was not committed.

The figures of the cell are given in the table below, from ``make signoff``
at commit 854cc83.

=================================  ==============
Figure                             Value
=================================  ==============
Size from the build                16.33 x 58.53 um
Area from signoff (area_um2)       956.7 um²
Devices matched by LVS             34
Wiring capacitance (wiring_fF)     86.4 fF
DRC, LVS and extraction            pass
=================================  ==============

5.3 Testbench
-------------

The bench ``benches/vgu_ac.sp`` drives both gates at VCTRL from 0 to 1.8 V
in 10 mV steps with 1 V of differential AC input, runs an AC sweep from
1 MHz to 5 GHz at 20 points per decade at each step, and loads each output
with 200 fF. VBL comes from an ideal 1.25 V source. The tail reference is a
PTAT voltage across a res_high_po resistor, copied into a diode of eight tail
units, so it follows both temperature and the resistor's corner. The post
script ``kabcellkit/measure/vgu_ac.py`` takes the 10 MHz gain of each step
and prints the figures of the unit. One corner's deck runs in about 2.2 s,
and the spec check of all five corners took 3 s in the run below.

The reference current at each corner is given in the table below. Against
the architecture's 0.7 times at ss_cold and 1.36 times at ff_hot, it gives
0.72 and 1.31 times.

=========  ============  ===========
Corner     Current (uA)  Against tt
=========  ============  ===========
tt         348.5         1.00
ss_cold    252.1         0.72
ss_hot     366.9         1.05
ff_cold    314.1         0.90
ff_hot     457.2         1.31
=========  ============  ===========

5.4 Results
-----------

The figure below gives the 10 MHz gain of the extracted cell against VCTRL at
the five corners, with each corner's 0.75 dB window drawn thick. It is
written by ``make figures`` (``doc/figures/vgu_gain.py``) from the runs of
``make signoff`` at commit 854cc83.

.. image:: figures/vgu_gain.png
   :alt: 10 MHz gain of the extracted VGU cell against VCTRL at five corners

The table below gives the figures of the same run. The range is the widest
window within 0.75 dB, the error is the least peak deviation over 15 dB, the
maximum gain is the highest 10 MHz gain inside the window, and the bandwidth
and the peaking are the lowest and the greatest over the window's settings.

=========  =====  =====  ==========  ======  =====  =========  ========  =========
Corner     Range  Error  Window (V)  Slope   Max    Bandwidth  Peaking   Schematic
           (dB)   (dB)               (dB/V)  (dB)   (MHz)      (dB)      bandwidth
=========  =====  =====  ==========  ======  =====  =========  ========  =========
tt         21.2   0.32   1.05-1.58   40.0    -3.6   1375       0.59      1610
ss_cold    21.5   0.30   1.10-1.52   51.3    -3.7   1352       0.84      1551
ss_hot     20.1   0.37   0.98-1.52   37.1    -3.1   1023       0.46      1204
ff_cold    21.6   0.29   1.16-1.61   47.9    -4.4   1840       0.86      2112
ff_hot     21.0   0.34   1.02-1.64   33.9    -3.5   1428       0.50      1675
=========  =====  =====  ==========  ======  =====  =========  ========  =========

Every own row of the unit holds at the five corners after extraction. The
range is 20.1 dB or more against 15 dB, the window top is 1.64 V or lower
against 1.65 V, the slope is 51.3 dB/V or less against 100 dB/V, and the
bandwidth is 1023 MHz or more against 1000 MHz. The window top at ff_hot and
the bandwidth at ss_hot are the thin margins, with 10 mV and 23 MHz to spare.
The last column is the bandwidth of the schematic (``signoff sim
signoff/vga.toml vgu_ac --schematic`` at each corner, at commit fdaad11), so
the layout takes 13 to 15 % of it. Extraction leaves the range within
0.01 dB and the window and slope unchanged.

The peaking of the drawn unit is 0.46 to 0.86 dB. The study's unit with an
ideal 32 kOhm reaches 1.20 dB at ff_cold with the follower of 3.75 um
(Section 3.7), and its gate resistor rule, run again for 3.75 um, would take
16 kOhm with a lowest bandwidth of 1.11 GHz. The 32 kOhm is kept, because
the capacitance that the string and its wiring add at the follower's gate
damps the peaking of the drawn unit below 1 dB at every corner.

The planted fault vbl_at_vdd (``tests/faults/vbl_at_vdd.patch``) ties VBL
to VDD in a copy of the bench, so the gate resistors return to the rail. The
faults check of ``make signoff`` at commit 81f17ea found a range of 3.9 to
9.5 dB at the five corners against 15 dB, so the row
vgu_gain_range catches it, as architecture section 4.2 expects.

5.5 Against the Study
---------------------

The schematic of the cell gives the window of the study's simulated unit
(Section 3.7) within 0.01 V at every corner, its span within 0.5 dB and its
slope within 0.7 dB/V. The study's unit and the bench share the pair, the follower and the
mirror, so the real gate resistor and the PTAT reference move the 10 MHz
figures very little. The bandwidth is what moves. The real gate resistor
takes the study's 1.27 to 2.24 GHz down to 1.20 to 2.11 GHz on the schematic,
and the layout takes it down to 1.02 to 1.84 GHz.

The prediction of eq. (14) starts the window 20 to 40 mV below the simulated
one at every corner and ends it between 30 mV below and 220 mV above it, with
a slope 25 to 43 % flatter, for the reasons of Section 3.8. The drawn unit
measures nearly the same window and slope as the simulated one, so the same
differences hold against it. The predicted top at ss_cold is
1.54 V against 1.52 V measured, so the prediction still sets the top there,
but it does not set the span or the slope.

5.6 Against the Feasibility Run
-------------------------------

The feasibility aid of the architecture (its unit sweep over five corners,
with an ideal reference current, ideal gate resistors and 200 fF per output)
was run by hand with the study's sizes: a pair of 6/0.25 um in four fingers,
followers of 3.75/0.15 um, 350 uA of tail into a 32/0.5 um mirror and
32 kOhm gate resistors at VBL = 1.25 V. The table below gives its figures
beside those of the architecture's own sizes, which it reproduces as the
architecture states them.

=========  ======================  ======================
Corner     Study's sizes           Architecture's sizes
=========  ======================  ======================
tt         1.07-1.69 V, 21.7 dB    1.14-1.58 V, 19.9 dB
ss -40 C   1.08-1.60 V, 22.4 dB    1.16-1.51 V, 20.5 dB
ss 85 C    1.04-1.64 V, 19.9 dB    1.09-1.59 V, 19.7 dB
ff -40 C   1.14-1.71 V, 23.1 dB    1.22-1.58 V, 20.4 dB
ff 85 C    1.11-1.68 V, 21.1 dB    1.12-1.64 V, 20.3 dB
=========  ======================  ======================

With the study's sizes it reaches 19.9 to 23.1 dB, slopes of 33 to 43 dB/V
and a lowest bandwidth of 1.23 to 2.79 GHz. Its bandwidth lies above the
drawn unit's at every corner, as an ideal gate resistor and no layout
should give, but its window tops lie 40 to 120 mV above the drawn unit's and
pass 1.65 V at three corners. The difference is in the pair. The aid draws
each side as one device of four fingers, and the cell as four devices of one
finger. At tt the aid gives 1.07-1.67 V with the combined library in place
of the kit's ngspice library, and 1.05-1.58 V and 40.1 dB/V once its pair is
also four devices, which is the study's simulated unit exactly. These two
runs at tt were made by hand with the aid's own deck changed in those two
ways, and the other corners were not run so.
