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
``make study`` at commit c80557b unless another run is named. The figures
that the study writes to ``build/study/`` but does not print (the follower's
operating point of Section 3.3, the screen's window widths, the errors over
15 dB, the peaking, the windows within 0.5 dB and the operating point of
Section 3.9) come from ``make study`` at commit 5931401, which holds the same
code and sizes and printed the same figures. The committed sizes of
Section 3.6 still follow from the study, which recommends them again.

Against the earlier run at commit fdaad11, the rerun changes the tail current
at the four corners other than tt (Section 3.2) and nothing else. The chosen
size is the same, and one more candidate passes the screen (Section 3.4).
The committed unit's windows move by 10 mV or less, its spans by 0.4 dB or
less, its slopes by 0.5 dB/V or less and its bandwidths by 0.02 GHz or less,
and each section below says where a figure moved.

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

Every deck of the study loads its corner through
``kabcellkit.spice.corner_header``, the one model header of both sizing
studies. It copies the corner's process section of the kit's combined library
with the corner's own resistor and capacitor sections in place of the
typical ones, as signoff does. The unit of this study holds no resistor or
capacitor of the kit, so the passives reach it through the tail reference
only.

The tail reference follows the PTAT reference of the unit testbenches at each
corner. ``kabcellkit.sizing.vgu.reference_ua`` runs the benches' PTAT voltage,
2.0 V at 300.15 K and proportional to absolute temperature, across a
res_high_po of 0.35 x 4.8 um at the corner, and the tail factor is that
current over the one at tt. The factor therefore follows the corner's
resistor as well as its temperature. Before commit d5d3587 the study took
fixed factors instead, 0.7 at ss_cold and 1.36 at ff_hot, scaled by absolute
temperature at ss_hot and ff_cold. The factors are given in the table below.
They equal the ratios of the tail_ref_ua that the vgu_ac bench prints at the
same corners, 348.49 uA at tt in ``make crossings`` at commit c80557b.

=========  ===========  =============
Corner     Tail factor  Tail (uA)
=========  ===========  =============
tt         1.0000       350.0
ss_cold    0.7235       253.2
ss_hot     1.0527       368.5
ff_cold    0.9014       315.5
ff_hot     1.3118       459.1
=========  ===========  =============

Against the fixed factors, the tails at ss_cold and ff_cold rise from 245
and 310 uA, and those at ss_hot and ff_hot fall from 376 and 476 uA.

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
ss_cold    0.772  1.244    1.01   1.18   29.2   0.89    1.73    11.0   0.301  1.45    0.848
ss_hot     0.671  0.893    0.57   0.87   25.8   0.52    1.28    7.1    0.287  1.41    0.745
ff_cold    0.730  1.318    1.22   1.41   29.0   0.98    1.95    11.6   0.387  1.89    0.802
ff_hot     0.629  0.925    0.72   1.08   25.7   0.59    1.51    7.7    0.365  1.72    0.707
=========  =====  =======  =====  =====  =====  ======  ======  =====  =====  ======  ========

The pair unit's fit does not depend on the tail, so its figures are those of
the earlier run. The follower's figures moved with the tail by up to 5 mV
(VD at ff_hot) and 0.03 mS.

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
0.15   1.25    3.5       0.837  1.54    1.50     1.56    0.35   width at ss_cold
0.15   1.25    4.0       0.894  1.57    1.53     1.61    0.37   width at ss_cold
0.15   1.25    5.0       1.000  1.61    1.56     1.64    0.38   width at ss_cold
0.25   1.5     3.5       0.986  1.57    1.51     1.60    0.42   passes, margin 20 mV
0.25   1.5     4.0       1.054  1.60    1.53     1.66    0.42   top at ff_hot
0.25   1.5     5.0       1.179  1.65    1.57     1.71    0.44   top at ff_hot
0.25   1.75    3.5       0.913  1.53    1.48     1.56    0.39   width at ss_cold
0.25   1.75    4.0       0.976  1.56    1.50     1.62    0.40   passes, margin 0 mV
0.25   1.75    5.0       1.091  1.61    1.54     1.67    0.42   top at ff_hot
=====  ======  ========  =====  ======  =======  ======  =====  ================================

A wider follower raises the output common mode and with it the whole
window. A wider or shorter pair lowers the window but steepens it at
ss_cold, where the tail runs at 0.72 times, until the window is narrower than
0.4 V. Two candidates pass. The first in rank order has 20 mV of margin on
the width at ss_cold and 50 mV on the top at ff_hot. The second, 1.75/0.25 um
with a follower of 4 um, is exactly 0.40 V wide at ss_cold, and it missed the
width with 0.39 V in the earlier run. The first is confirmed at all five
corners, so the second is not run further. The width margin of the first
moved from 10 to 20 mV, and the other rows by 10 mV or less. The tail sets
the window little (Section 3.9), so it is held at 350 uA to leave room in the
supply budget.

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
16             1.01              0.23
32             1.17              0.90
=============  ================  ============

The follower width is then scanned about the chosen size at ss_cold, ss_hot
and ff_hot, as the table below shows for the scan about 3.5 um. The screen's
3.5 um falls short of the 1.2 GHz aim at ss_hot, with 1.17 GHz. The study
therefore takes 3.75 um, the smallest width of the scan that passes and
reaches the aim, with 1.26 GHz, and confirms it at all five corners. Against
the earlier run the bandwidths of the scan fell by up to 0.01 GHz and its
window edges moved by 10 mV or less.

========  =====  ==========  ==========  ==========  =========  =================
Follower  c      ss_cold     ss_hot      ff_hot      Bandwidth  Result
W (um)           window (V)  window (V)  window (V)  (GHz)
========  =====  ==========  ==========  ==========  =========  =================
2.50      0.833  1.06-1.44   0.96-1.40   0.96-1.45   0.84       width, bandwidth
2.75      0.874  1.07-1.47   0.97-1.43   0.97-1.49   0.94       bandwidth
3.00      0.913  1.08-1.48   0.97-1.46   0.98-1.52   1.00       passes
3.25      0.950  1.09-1.50   0.98-1.48   1.00-1.56   1.11       passes
3.50      0.986  1.09-1.51   0.98-1.51   1.01-1.60   1.17       passes
3.75      1.021  1.10-1.52   0.99-1.53   1.02-1.63   1.26       passes
4.00      1.054  1.11-1.53   0.99-1.55   1.03-1.66   1.31       top at ff_hot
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
ss_cold    simulated   1.10-1.52   21.5   -51.3     0.70   0.62      1.66       0.311
           eq. (14)    1.08-1.54   16.4   -35.6     0.73   1.22      2.89       0.301
           with VDS²   1.06-1.30   17.2   -71.6     0.74   1.03      2.12       0.301
ss_hot     simulated   0.99-1.53   20.1   -37.2     0.74   0.74      1.26       0.319
           eq. (14)    0.96-1.73   16.5   -21.4     0.73   -         2.73       0.287
           with VDS²   0.93-1.33   17.0   -42.4     0.73   1.08      2.05       0.287
ff_cold    simulated   1.16-1.60   21.3   -48.4     0.71   0.63      2.26       0.394
           eq. (14)    1.12-1.58   16.5   -35.8     0.74   1.25      3.75       0.387
           with VDS²   1.10-1.35   17.1   -68.3     0.72   1.08      2.83       0.387
ff_hot     simulated   1.02-1.63   20.8   -34.1     0.72   0.70      1.77       0.387
           eq. (14)    1.00-1.76   16.5   -21.7     0.75   -         3.41       0.365
           with VDS²   0.96-1.38   17.3   -41.3     0.73   1.03      2.59       0.365
=========  ==========  ==========  =====  ========  =====  ========  =========  ======

Simulated, the unit holds 20.1 to 21.5 dB within 0.75 dB at every corner,
with its window between 0.99 and 1.63 V and a slope of 34 to 51 dB/V. The
error over 15 dB is 0.30 to 0.39 dB. The error over 20 dB is 0.62 to 0.74 dB,
so the aim of 0.5 dB over 20 dB is not reached, and the widest window within
0.5 dB spans 17.1 to 18.6 dB. The peaking inside the window is 0.90 dB or
less at four corners and 1.22 dB at ff_cold, which is above the 1 dB that
the gate resistor was chosen for at 3.5 um. No corner stopped ngspice. The
tt rows are those of the earlier run. At the other corners the simulated
span moved by 0.4 dB or less (19.7 to 20.1 dB at ss_hot), the window top by
10 mV at ss_hot only, and the bandwidth by 0.02 GHz or less.

3.8 Prediction Against Simulation
---------------------------------

The predicted window starts 20 to 40 mV below the simulated one at every
corner. The start is the triode edge, which depends only on VTH and the
output common mode, and both come from the same device models.

The span and slope differ widely. The printed eq. (14) has no
:math:`-V_{DS}^2/2` term, so at the triode edge its gds is
:math:`\alpha K V_{OV}/(1 + \theta V_{OV})` instead of zero. The predicted
gain at the bottom of the window is then -10.8 to -11.4 dB, against -3.2 to
-4.5 dB simulated, and the curve falls at 21 to 36 dB/V instead of 34 to
51 dB/V. The prediction therefore gives 16.4 to 16.5 dB within 0.75 dB against
20.1 to 21.5 dB, and its window top lies between 20 mV below and 200 mV above
the simulated one. With the :math:`-V_{DS}^2/2` term the gain at the edge is
0.9 to 2.2 dB above the simulated one, but the knee is sharp, the fall is
steeper than simulated and the window ends 200 to 250 mV early. The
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
1.52 V simulated and gives 16.4 dB against 21.5 dB, so it checks the top and
the span on the safe side. Its slope of 35.6 dB/V is lower than the 51.3 dB/V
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
ss_cold    253     0.134        207              229              -3.6
ss_hot     368     0.088        191              318              -3.2
ff_cold    315     0.208        277              293              -4.5
ff_hot     459     0.124        291              415              -3.6
=========  ======  ===========  ===============  ===============  =========

The output common mode is 0.31 to 0.39 V at every corner, which misses its
range of 0.55 to 0.7 V. The follower threshold with its body effect is 0.71
to 0.85 V (Section 3.3), so even at VBL = 1.3 V a common mode of 0.55 V needs
the follower at or below its threshold, and at ss_cold 1.3 V less 0.85 V
leaves 0.45 V. Raising the common mode also moves the triode edge up nearly
one for one, so a common mode of 0.55 V puts the window top above the rail.
The tail node sits below the output common mode by the pair's VDS, at 0.09
to 0.21 V at the bottom of the window, so the tail mirror is in its triode
region there and carries 52 to 88 % of the PTAT current.

The table below gives the committed sizes with the tail at 300 and 400 uA
and with two stronger tail mirrors, at the binding corners.

=========  =========  ===========  ==========  =====  ======
Corner     Tail (uA)  Mirror (um)  Window (V)  Span   Slope
                                               (dB)   (dB/V)
=========  =========  ===========  ==========  =====  ======
ss_cold    350        32/0.5       1.10-1.52   21.5   -51.3
ss_cold    300        32/0.5       1.11-1.52   22.1   -53.9
ss_cold    400        32/0.5       1.09-1.52   21.2   -49.2
ss_cold    350        64/0.5       1.10-1.53   21.9   -50.9
ss_cold    350        32/0.25      1.11-1.52   21.6   -52.6
ss_hot     350        32/0.5       0.99-1.53   20.1   -37.2
ss_hot     350        64/0.5       0.98-1.54   20.3   -36.2
ss_hot     350        32/0.25      0.98-1.55   20.8   -36.6
ff_hot     350        32/0.5       1.02-1.63   20.8   -34.1
ff_hot     300        32/0.5       1.04-1.64   21.2   -35.4
ff_hot     400        32/0.5       1.01-1.62   20.2   -33.2
ff_hot     350        64/0.5       1.01-1.65   21.2   -33.2
ff_hot     350        32/0.25      1.02-1.65   21.4   -34.0
=========  =========  ===========  ==========  =====  ======

Neither edge of the window moves by more than 20 mV, so the window does not
hinge on the tail or its mirror. Both stronger mirrors raise the window top
at ff_hot to 1.65 V, the limit itself. The bias cell must still size its own
tail mirror for this low tail node.

The maximum gain of the unit is -3.2 to -4.5 dB, which misses the +2 dB of the
gain budget by 5.2 to 6.5 dB. The unit slope reaches 51.3 dB/V at ss_cold, so
the chain of two units falls at about 103 dB/V there, above the block's
100 dB/V. The simulated bandwidth at ss_hot is 1.26 GHz, so 0.26 GHz is left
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
ss_cold    1.25   1.10-1.52   21.5   -51.3   0.70   1.66       0.311
ss_cold    0.97   0.86-1.15   19.7   -67.9   0.71   0.64       0.120
ss_hot     1.25   0.99-1.53   20.1   -37.2   0.74   1.26       0.319
ss_hot     1.49   1.21-1.80   20.1   -34.1   0.73   1.64       0.502
=========  =====  ==========  =====  ======  =====  =========  ======

At -40 C the output common mode falls to 0.12 V, the tail node to 0.02 V and
the tail current at the bottom of the window to 57 uA of 253 uA. The window
is then 0.29 V wide and the bandwidth 0.64 GHz, both below their limits. At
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
the six corners of the sign-off configuration, the five of the specification
and the crossing ss_lowrc_hot (Section 8), with each corner's 0.75 dB window
drawn thick. It is written by ``make figures`` (``doc/figures/vgu_gain.py``)
at commit a864f1c from the vgu_ac runs of ``signoff run signoff/vga.toml`` at
commit c80557b, which holds the same vgu cell and bench.

.. image:: figures/vgu_gain.png
   :alt: 10 MHz gain of the extracted VGU cell against VCTRL at six corners

The table below gives the figures of ``make signoff`` at commit 854cc83. Its
row ss_lowrc_hot comes from ``make crossings`` at commit c80557b, which gives
the five other rows unchanged. The range is the widest window within
0.75 dB, the error is the least peak deviation over 15 dB, the maximum gain
is the highest 10 MHz gain inside the window, and the bandwidth and the
peaking are the lowest and the greatest over the window's settings.

============  =====  =====  ==========  ======  =====  =========  ========  =========
Corner        Range  Error  Window (V)  Slope   Max    Bandwidth  Peaking   Schematic
              (dB)   (dB)               (dB/V)  (dB)   (MHz)      (dB)      bandwidth
============  =====  =====  ==========  ======  =====  =========  ========  =========
tt            21.2   0.32   1.05-1.58   40.0    -3.6   1375       0.59      1610
ss_cold       21.5   0.30   1.10-1.52   51.3    -3.7   1352       0.84      1551
ss_hot        20.1   0.37   0.98-1.52   37.1    -3.1   1023       0.46      1204
ff_cold       21.6   0.29   1.16-1.61   47.9    -4.4   1840       0.86      2112
ff_hot        21.0   0.34   1.02-1.64   33.9    -3.5   1428       0.50      1675
ss_lowrc_hot  19.0   0.46   0.97-1.50   35.9    -3.2   1042       0.38      1226
============  =====  =====  ==========  ======  =====  =========  ========  =========

Every own row of the unit holds at the six corners after extraction. The
range is 19.0 dB or more against 15 dB, the window top is 1.64 V or lower
against 1.65 V, the slope is 51.3 dB/V or less against 100 dB/V, and the
bandwidth is 1023 MHz or more against 1000 MHz. The window top at ff_hot and
the bandwidth at ss_hot are the thin margins, with 10 mV and 23 MHz to spare.
The last column is the bandwidth of the schematic (``signoff sim
signoff/vga.toml vgu_ac --schematic`` at each corner, at commit fdaad11, and
at commit 5931401 for ss_lowrc_hot), so the layout takes 13 to 15 % of it.
Extraction leaves the range within 0.01 dB and the window and slope
unchanged.

The peaking of the drawn unit is 0.38 to 0.86 dB. The study's unit with an
ideal 32 kOhm reaches 1.22 dB at ff_cold with the follower of 3.75 um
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

The schematic of the cell (``signoff sim signoff/vga.toml vgu_ac
--schematic`` at commit 5931401) gives the window of the study's simulated
unit (Section 3.7) within 0.01 V at every corner, its span within 0.3 dB and
its slope within 0.5 dB/V. Against the study's earlier run at commit fdaad11
these were 0.5 dB and 0.7 dB/V, and the study's tails now follow the bench's
PTAT reference. The study's unit and the bench share the pair, the follower
and the mirror, so the real gate resistor and the PTAT reference move the
10 MHz figures very little. The bandwidth is what moves. The real gate
resistor takes the study's 1.26 to 2.26 GHz down to 1.20 to 2.11 GHz on the
schematic, and the layout takes it down to 1.02 to 1.84 GHz.

The prediction of eq. (14) starts the window 20 to 40 mV below the simulated
one at every corner and ends it between 20 mV below and 200 mV above it, with
a slope 26 to 43 % flatter, for the reasons of Section 3.8. The drawn unit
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

6 FGU Sizing
============

The fixed-gain unit (FGU) is an nfet_01v8 pair in saturation on a mirrored
PTAT tail. Each output is held by a source-follower active inductor, an
nfet_01v8 whose drain is at VDD and whose gate returns to VDD through a
pfet_01v8 in triode, in series with a res_high_po resistor RL down to the
pair's drain (Section II.C of the self-compensated triode paper). The gain
is the pair's gm times RL plus the follower's :math:`1/(g_m + g_{mb})`, so it
can be taken from the width ratio of pair and follower or from RL. RL also
drops its share of the stack, which is the tightest in the block.

The pair's gates sit at VB. The VB replica makes VB from one FGU half whose
tail node is held at the tail's saturation voltage plus 150 mV, so VB follows
the threshold of the FGU's own input devices while the real tails keep their
headroom. This section sizes the pair, the follower, RL, the gate pfet and
the tail current, and designs and sizes the replica at transistor level.

The load of 80 fF per output and the junctions of every pair, follower and
gate pfet unit follow the extraction of the drawn fgu, coupling and vgu
cells in the fgu_ac bench. A first run of the study, on a tree before commit
dccde5d that was not committed, read 1.68 GHz at ss_cold with 60 fF and no
junctions, where a run of the fgu_ac bench made by hand on the extracted
cells of its sizes read 0.93 GHz, 1.8 times less. With the new load the
study keeps the pair unit of 5/0.25 um, the follower and the gate pfet, and
changes the pair from six to eight units per side, the tail from 300 to
400 uA, RL from 750 to 500 Ohm and the set resistor from 33.77 to
27.09 kOhm.

The first run of the crossed corners (Section 8), at commit 9ddbf0c, found the
drawn unit of those sizes with 12.05 mV of input margin against 50 mV at
ss_lowrc_hot, slow transistors with low resistors and capacitors at 85 C.
The study therefore holds that crossing in its screen and its confirmation
beside the five corners of the specification. ``make study`` at commit
d5d3587, the first with the crossing, found the committed 400 uA sizes
missing there with 14 mV of input margin, at 7.21 dB of gain. Its
recommendation keeps the pair and the loads, eight units of 5/0.25 um per
side, followers of 3/0.15 um, RL of 500 Ohm and a gate pfet of 0.42/1 um,
and takes the tail from 400 to 350 uA and the set resistor from 27.09 to
29.99 kOhm. These are the committed sizes since commit c80557b.

Every other figure below comes from ``make study`` at commit c80557b, except
the hand runs of Section 6.9 and where another run is named. The figures
that the study writes to ``build/study/`` but does not print (the screen's
agreement with the replica, the set current, the calibration of the chosen
size and the offsets of the replica's loop) come from ``make study`` at
commit 5931401, which holds the same code and sizes and printed the same
figures as the run at c80557b. The committed sizes are in
``blocks/vga/fgu_sizes.toml``, written by
``python -m kabcellkit.sizing.fgu --write``, and ``tests/test_fgu_sizes.py``
holds them to the constraints of this section.

6.1 Requirements
----------------

The unit and its replica are held to the requirements below at the five
corners of the specification and at the crossing ss_lowrc_hot.

===============================  ============================================================================
Quantity                         Requirement
===============================  ============================================================================
Gain at 10 MHz                   6 to 12 dB, aim 10 dB
Gain from the width ratio        :math:`20 \log_{10}(g_{m1}/(g_{mL} + g_{mbL}))` at least half the gain in dB
Bandwidth                        1.2 GHz or more (goal 1 GHz), upper -3 dB against the 10 MHz gain
Tail margin                      VDS - VDSAT of the tail 100 mV or more
Input margin                     VDS - VDSAT of every input device 50 mV or more
Tail current                     300 to 400 uA typical, PTAT
Pair devices                     nf = 1 units, W 0.42 um or more, L 0.15 um or more
Pair arrangement                 even units per side in ABBA/BAAB rows, one dummy each row end
Replica loop                     loop gain 30 dB or more, phase margin 60 degrees or more
Replica devices                  VDS - VDSAT 50 mV or more in the bias and the amplifier
Peaking                          1 dB or less, for the choice of the gate pfet
===============================  ============================================================================

The gain share follows from architecture section 4.2, which takes the FGU's
gain from the width ratio more than from RL because RL costs headroom. The
ratio term is read from the operating point of the pair and the follower,
and the rest of the gain in dB is counted as RL's.

The screen and every check hold the bandwidth to the aim of 1.2 GHz rather
than to the 1 GHz goal. With its 80 fF and the junctions the testbench still
reads 1.14 GHz at ss_cold for the first run's sizes (Section 6.9), above the
0.93 GHz of their extracted cells, so the aim keeps room for the load that
the testbench leaves out.

6.2 Unit Testbench
------------------

Each pair unit is its own instance. An ideal reference current feeds an
nfet_01v8 diode of 32/0.5 um and the tail is a second device of that size,
as in the VGU study. The reference follows the PTAT reference of the unit
testbenches at each corner with the factors of Section 3.2, which give the
tail currents below for the committed 350 uA. At ss_lowrc_hot the reference's
res_high_po is at its low corner at 85 C, so the tail runs 1.40 times
typical, more than at any corner of the specification.

============  ===========  =============
Corner        Tail factor  Tail (uA)
============  ===========  =============
tt            1.0000       350.0
ss_cold       0.7235       253.2
ss_hot        1.0527       368.5
ff_cold       0.9014       315.5
ff_hot        1.3118       459.1
ss_lowrc_hot  1.3996       489.9
============  ===========  =============

Each load is the follower, its gate pfet with the gate at VSS and the well at
VDD, and RL as one res_high_po of 1.41 um width at the nominal value. Each
output carries 80 fF to ground. The extraction of the drawn cells gives
about 46 fF of the coupling cell's bottom plate, top-plate wiring and
cross-coupling, about 20 fF of the VGU's gates and wiring and about 10 fF of
the FGU's own wiring. Every pair, follower and gate pfet unit carries the
junctions of a one-finger unit as drawn, with AD and AS of 0.29 um times W
and PD and PS of 2 (W + 0.29 um). The tail mirror and the replica carry
none.

The combined model library is used at every corner, through the corner
header of Section 3.2 that both studies share. It loads each corner's own
resistor and capacitor sections, the high ones at ss_cold and ss_hot and the
low ones at ff_cold, ff_hot and ss_lowrc_hot, as signoff does. The FGU study
had a header of its own for this until commit d5d3587. RL of 500 Ohm nominal
is 427 Ohm at ff_cold, 436 Ohm at ss_lowrc_hot and 572 Ohm at ss_hot.

An operating point gives the margins from the devices' own VDSAT, as the aid
does. The tail margin is the tail node less the tail's VDSAT, and the input
margin is the drain less the tail node less the input unit's VDSAT. An AC
sweep from 1 kHz to 10 GHz at 20 points per decade gives the differential
gain, whose 10 MHz value is interpolated in log frequency.

Setting up the kit transistors takes ngspice far longer than the analyses,
so the screen runs without replicas. In the screen VB is set for each
candidate and corner so that its tail node sits where the replica holds it
at that corner (Section 6.3), by a behavioural source that saturates at the
rails. A stack that cannot reach that tail voltage therefore shows as a
miss. The shortlist and the chosen size then run with the replica itself.
For the chosen size the two agree within 1 mV of VB and tail node, 0.01 dB
of gain and 1.5 % of bandwidth at tt, ss_cold and ff_hot. At ss_lowrc_hot
the screen's VB is 4.2 mV and its tail node 3.3 mV above the replica's, and
its gain 0.08 dB lower.

6.3 VB Replica
--------------

The replica is one FGU half scaled down by two. It holds four pair units of
the FGU's own size, a follower of half the FGU's width with its own gate
pfet, and RL as two copies of the FGU's RL in series, on two tail units of
4/0.5 um that mirror the reference current. Every device of the half runs at
the FGU's current density, so its tail node TR and the FGU's tail node
coincide, and VB is TR plus the VGS of the input units with their body
effect, which is the FGU's own.

A symmetric OTA holds TR at the set node VT. Its input pair is a pfet_01v8
pair of 16/0.5 um, because TR lies at 0.24 to 0.39 V, where an nfet pair has
no headroom. Diode-connected nfets of 2/1 um load the pair, one nfet mirror
sinks the VT side's current from VB and the TR side's current reaches VB
through a pfet mirror, so VB is the only high-impedance node. An nfet gate
of 10/10 um on VB sets the dominant pole. VB falls as TR rises, and the
replica's input units follow VB as source followers, so the loop is
negative. At power-up TR starts below VT and VB rises.

The set point is made as one voltage. A pfet mirror of four 8/1 um units,
fed by one tail unit, gives a quarter of IREF to a res_high_po of 0.35 um
width, so VT is IREF/4 times 29.99 kOhm nominal. The resistor is chosen at tt
so that the FGU's tail margin is 150 mV, which makes VT equal to the tail's
VDSAT plus 150 mV there. VT tracks because IREF is the PTAT current, the
delta-VBE across a res_high_po in the PTAT core, so VT is the delta-VBE
times a ratio of two res_high_po resistors. It rises with absolute
temperature and hardly moves with the resistor's corner. Now that the
study's reference follows the PTAT reference through a res_high_po of the
corner, VT is 0.247 V at both cold corners, 0.388 V at ss_hot and ff_hot and
0.384 V at ss_lowrc_hot. The tail's VDSAT rises with temperature too,
because its PTAT current rises and its mobility falls, and it moves little
with process (118 mV at ss_cold and 126 mV at ff_cold). VT rises by 57 % from
-40 to 85 C, while the VDSAT plus 150 mV rises by 34 to 35 %, so the tail
margin is 150 mV at tt and 119 to 177 mV at the other corners. A constant
150 mV would need a bandgap reference, which the bias cell does not have.

The replica has the ports below.

=====  =========  ==================================================
Port   Direction  Description
=====  =========  ==================================================
VB     output     gate bias of both FGUs
IREF   input      reference current into the cell, one tail unit's
                  share of the PTAT tail (tail/8, 43.75 uA typical)
VDD    supply     1.8 V
VSS    supply     ground, every p-well and the gate pfet's gate
=====  =========  ==================================================

The devices of the replica for the committed FGU are given in the table
below. Every transistor is one nf = 1 device.

=====================  ==========================================  =====================
Part                   Devices                                     Size
=====================  ==========================================  =====================
Reference diode        1 nfet_01v8                                 4/0.5 um
Replica tail           2 nfet_01v8 on the reference                4/0.5 um each
Replica input          4 nfet_01v8, gates at VB                    5/0.25 um each
Replica RL             2 res_high_po in series                     1.41 x 0.963 um each
Replica follower       1 nfet_01v8                                 1.5/0.15 um
Replica gate pfet      1 pfet_01v8, gate at VSS                    0.42/1 um
Bias feed              1 nfet_01v8 on the reference                4/0.5 um
pfet mirror            4 diode units, 1 to VT, 1 to the OTA tail   8/1 um each
Set resistor           1 res_high_po                               0.35 x 29.129 um
OTA input pair         2 pfet_01v8                                 16/0.5 um each
OTA loads and mirrors  4 nfet_01v8                                 2/1 um each
OTA output mirror      2 pfet_01v8                                 8/1 um each
VB capacitor           1 nfet_01v8, gate at VB                     10/10 um
=====================  ==========================================  =====================

The subcircuit that the study simulates is given below. The resistor lengths
are those of one segment each at the nominal values, and a drawn string of
several segments must keep those values.

.. code-block:: text

   .subckt fgu_vb VB VDD VSS IREF
   * reference and replica tail
   xnref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
   xtail1 TR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
   xtail2 TR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
   * replica half
   xin1 DR VB TR VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1
   xin2 DR VB TR VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1
   xin3 DR VB TR VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1
   xin4 DR VB TR VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1
   xrl1 AR R1 VSS sky130_fd_pr__res_high_po_1p41 l=0.963
   xrl2 R1 DR VSS sky130_fd_pr__res_high_po_1p41 l=0.963
   xfol VDD GR AR VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
   xgate GR VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
   * bias and set point
   xnbias PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
   xpbias1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
   xpbias2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
   xpbias3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
   xpbias4 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
   xpset VT PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
   xrset VT VSS VSS sky130_fd_pr__res_high_po_0p35 l=29.129
   * amplifier
   xptail CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
   xpa NA TR CS VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1
   xpb NB VT CS VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1
   xna NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
   xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
   xnc PM NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
   xpm PM PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
   xpout VB PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
   xnout VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
   xcap VSS VB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1
   .ends fgu_vb

The set resistor depends on the tail current, because VT scales with IREF
and the tail's VDSAT scales more slowly. It is found at tt for each tail
current of the search with a pair of 4/0.25 um in six units, a follower of
3/0.15 um and RL of 750 Ohm. A first run from an estimate of 320 mV for VT
gives the error, and the resistor is scaled by the VT that closes it, as the
table below shows. The chosen size is run the same way, from 29.26 kOhm and
142.1 mV, and gives 29.99 kOhm and 149.9 mV. The table is that of the
earlier run, because tt did not change.

=========  ============  ===========  ============  ===========
Tail (uA)  First (kOhm)  Margin (mV)  Set (kOhm)    Margin (mV)
=========  ============  ===========  ============  ===========
300        34.13         153.3        33.78         150.1
350        29.26         142.0        30.00         149.9
400        25.60         131.6        27.10         149.7
=========  ============  ===========  ============  ===========

The tail node that the replica holds at each corner is given in the table
below, with the FGU's tail margin there in mV. These voltages are the ones
that the screen holds.

=========  ===========  ===========  ===========  ===========  ===========  ============
Tail (uA)  tt           ss_cold      ss_hot       ff_cold      ff_hot       ss_lowrc_hot
=========  ===========  ===========  ===========  ===========  ===========  ============
300        0.310 V 150  0.236 V 126  0.374 V 177  0.237 V 119  0.374 V 164  0.370 V 150
350        0.320 V 150  0.244 V 126  0.386 V 177  0.245 V 119  0.385 V 162  0.385 V 150
400        0.329 V 150  0.251 V 127  0.401 V 180  0.252 V 119  0.396 V 161  0.404 V 156
=========  ===========  ===========  ===========  ===========  ===========  ============

The figures of the committed replica are given in the table below. TR lies
3.0 to 4.2 mV below VT, which is the OTA's systematic offset, and the FGU's
tail lies 0.7 to 1.9 mV above TR. The loop gain is taken with the loop
broken at the replica's input gates, closed for the operating point by a
large inductor and driven through a large capacitor. The device margin is
the least VDS - VDSAT over the bias and amplifier devices, and the current
is the replica's supply current including IREF.

============  ======  ======  =========  =========  =====  ======  =======  =======
Corner        VT      TR      Loop gain  Unity      Phase  Device  Current  Set
              (V)     (V)     (dB)       (MHz)      (deg)  (mV)    (uA)     (uA)
============  ======  ======  =========  =========  =====  ======  =======  =======
tt            0.322   0.319   41.0       12.9       83     204     199.4    10.76
ss_cold       0.247   0.243   42.0       11.7       83     215     142.2    7.69
ss_hot        0.388   0.384   39.9       11.8       83     192     211.8    11.39
ff_cold       0.247   0.244   42.1       14.2       83     219     177.2    9.61
ff_hot        0.388   0.384   40.0       14.4       83     188     263.7    14.21
ss_lowrc_hot  0.384   0.379   39.4       14.2       83     152     279.8    15.03
============  ======  ======  =========  =========  =====  ======  =======  =======

6.4 Search
----------

The search runs the fixed grid of 216 candidates below, each with a gate
pfet of 0.42/1 um and one dummy per row end.

=======================  ==================================================
Parameter                Values
=======================  ==================================================
Pair L and unit W        0.15 and 4 um, 0.25 and 3, 4 or 5 um
Units per side           6 or 8
Follower W/L             2, 3 or 4 um over 0.15 um
RL                       500, 750 or 1000 Ohm
Tail                     300, 350 or 400 uA typical
=======================  ==================================================

A candidate passes the screen when it holds every requirement of
Section 6.1 at tt, ss_cold, ff_hot and ss_lowrc_hot. The passing candidates
are ranked by the rule below, which is written in ``rank_key`` of
``kabcellkit/sizing/fgu.py``.

1. Candidates whose least gain over tt, ss_cold and ff_hot, the screened
   corners of the specification, is 10 dB or more come first. The crossing
   ss_lowrc_hot must meet every requirement but does not count for this
   aim.
2. Then the least tail current, because the tails dominate the supply
   current.
3. Then the least pair gate area per side (units times W times L), which
   sets the load on the stage before and the area.
4. Then the widest least input margin.

In rank order, the first eight run at all six corners with the replica, and
the first that passes at all six is chosen.

Of the 216 candidates, 33 pass the screen. Of those that do not, 148 miss
the input margin (9 on that alone), 115 fall below 6 dB, 112 miss the
bandwidth aim at some corner (6 on that alone), 74 give less than half of
their gain from the width ratio (20 on that alone), 36 rise above 12 dB and
8 miss the tail margin. Every miss of the input margin, of the 6 dB floor and
of the tail margin is at ss_lowrc_hot, 40 of the input misses and 19 of the
gain misses at a corner of the specification as well. At ss_lowrc_hot the
input devices of many candidates with the larger tails and RLs leave
saturation, and the gain of the worst falls to -39.83 dB. In all, 157
candidates miss at ss_lowrc_hot and 33 miss there alone. The table below
gives the screen by pair.

=====  ======  =====  ==========  =======  ==============
L      Unit W  Units  Candidates  Passing  Passing at aim
(um)   (um)
=====  ======  =====  ==========  =======  ==============
0.15   4       6      27          7        0
0.15   4       8      27          7        0
0.25   3       6      27          1        0
0.25   3       8      27          1        0
0.25   4       6      27          2        0
0.25   4       8      27          5        0
0.25   5       6      27          5        0
0.25   5       8      27          5        1
=====  ======  =====  ==========  =======  ==============

One candidate keeps 10 dB at the screened corners of the specification,
eight units of 5/0.25 um with a follower of 3/0.15 um, RL of 500 Ohm and
350 uA, so it ranks first. It gives 9.54 dB at ss_lowrc_hot in the screen.
No candidate that passes the screen keeps 10 dB at ss_lowrc_hot and at those
three corners together. The best at ss_lowrc_hot, eight units of 4/0.15 um
with a follower of 3/0.15 um, RL of 750 Ohm and 300 uA, reaches 10.07 dB
there with 8.34 dB at ff_hot. An aim taken at all four screened corners
would be met by no passing candidate and would sort nothing, so it is taken
at the specification's corners only. No pair at L = 0.15 um reaches 10 dB at
those corners, and the best of them that passes keeps 8.34 dB, which is the
same candidate.

The table below gives the shortlist in rank order with the replica at all
six corners. Its first candidate has a 350 uA tail and the other seven
300 uA.

====  ================  ========  =====  =====  =========  ============  ======================================
Rank  Pair              Follower  RL     Tail   Least      Least input   Result
      (um)              W (um)    (Ohm)  (uA)   gain (dB)  margin (mV)
====  ================  ========  =====  =====  =========  ============  ======================================
1     8 x 5/0.25        3         500    350    9.62       77            passes, chosen
2     6 x 4/0.15        4         500    300    6.33       200           passes
3     6 x 4/0.15        3         500    300    7.08       149           passes
4     6 x 4/0.15        3         750    300    7.96       104           passes
5     6 x 4/0.15        2         500    300    7.96       49            input margin 49 mV at ss_lowrc_hot
6     6 x 3/0.25        3         500    300    7.08       92            passes
7     8 x 4/0.15        4         500    300    6.76       209           passes
8     8 x 4/0.15        3         500    300    7.49       158           passes
====  ================  ========  =====  =====  =========  ============  ======================================

The binding corner of the stack is now ss_lowrc_hot, which the screen runs.
At the cold corners the tail runs at 0.72 and 0.90 times, so its VDSAT and
the RL drop are least and the input margin is widest (391 mV at ss_cold and
466 mV at ff_cold for the chosen size). At ss_lowrc_hot the tail runs at
1.40 times on slow devices at 85 C. The follower's VGS (1.116 V) and the
input units' VDSAT (127 mV) are the highest of the six corners, and the RL
drop is the highest even with RL at its low corner, so the input margin is
least (77 mV). Every candidate of the shortlist has its least input margin
there, and the fifth misses it. The chosen size gives 9.62 dB at
ss_lowrc_hot and 9.83 dB at ff_cold, which the aim does not count, and
10.05 dB or more at the other four corners.

6.5 Gate Resistor
-----------------

The gate pfet sets the active inductor's peaking and leaves the operating
point unchanged, so it is chosen after the search. The gate pfet of the
highest least bandwidth over the six corners is taken among those whose
peaking is 1 dB or less, as the table below shows for the chosen size.

==========  ================  ============  ==========
Gate pfet   Lowest bandwidth  Peaking       Least gain
W/L (um)    (GHz)             (dB)          (dB)
==========  ================  ============  ==========
1/0.5       1.18              0.00          9.62
0.42/0.5    1.33              0.00          9.62
0.42/1      1.36              0.33          9.62
0.42/2      1.29              0.80          9.62
0.42/4      1.21              0.93          9.63
==========  ================  ============  ==========

The 0.42/1 um pfet is kept. Longer pfets raise the peaking and lower the
bandwidth at this size, and shorter or wider ones lower the bandwidth
without peaking.

6.6 Committed Sizes
-------------------

The committed sizes in ``blocks/vga/fgu_sizes.toml`` are given in the table
below.

===================  ==============  ==========================================
Item                 Value           Note
===================  ==============  ==========================================
Pair unit W/L        5/0.25 um       nf = 1, 40 um per side
Units per side       8               rows ABBA and BAAB
Dummies              1               each row end
Tail                 350 uA          typical, PTAT, eight units of 4/0.5 um
Follower W/L         3/0.15 um       nf = 1
RL                   500 Ohm         nominal, res_high_po 1.41 um wide
Gate pfet W/L        0.42/1 um       gate at VSS
Replica divider      2               replica current 87.5 uA typical
Set resistor         29.99 kOhm      nominal, res_high_po 0.35 um wide
OTA input pair       16/0.5 um       pfet_01v8
pfet mirror unit     8/1 um          pfet_01v8
OTA nfet loads       2/1 um          nfet_01v8
VB capacitor         10/10 um        nfet_01v8 gate
===================  ==============  ==========================================

6.7 Results per Corner
----------------------

The table below gives the committed unit with VB from its replica at the six
corners. The ratio is the width-ratio term of the gain.

============  =====  =====  =========  =======  ======  ======  =====
Corner        VB     Gain   Bandwidth  Peaking  Tail    Input   Ratio
              (V)    (dB)   (GHz)      (dB)     (mV)    (mV)    (dB)
============  =====  =====  =========  =======  ======  ======  =====
tt            1.127  10.35  1.54       0.09     150     292     7.29
ss_cold       1.076  10.05  1.37       0.02     126     391     6.46
ss_hot        1.208  10.17  1.36       0.13     177     134     7.41
ff_cold       1.042  9.83   1.80       0.09     119     466     6.86
ff_hot        1.173  10.23  1.75       0.18     162     203     7.79
ss_lowrc_hot  1.226  9.62   1.67       0.33     147     77      8.20
============  =====  =====  =========  =======  ======  ======  =====

Every requirement holds at every corner. The gain is 9.62 to 10.35 dB, and
the width ratio gives 64 to 85 % of it in dB. The thin margins are the tail
at ff_cold, with 19 mV to spare, and the input at ss_lowrc_hot, with 27 mV.
The bandwidth is 1.36 GHz or more, 0.16 GHz above the aim, and the peaking
0.33 dB or less. VB spans 1.042 to 1.226 V, and VB less the tail node, the
input units' VGS, spans 0.788 to 0.844 V. In the run at commit d5d3587 the
committed 400 uA sizes gave 14 mV of input margin and 7.21 dB at
ss_lowrc_hot, and their input margin at ss_hot was 80 mV.

6.8 Stack per Corner
--------------------

The table below divides the stack of the committed unit at each corner. VDS
of the input runs from the drain to the set node VT, and RL is the value of a
copy of RL read with 0.1 V across it.

============  ========  =======  ======  ======  ========  ==========  ======
Corner        VGS load  RL drop  VDS in  VT      VDSAT in  VDSAT tail  RL
              (V)       (V)      (V)     (V)     (V)       (V)         (Ohm)
============  ========  =======  ======  ======  ========  ==========  ======
tt            1.018     0.087    0.373   0.322   0.090     0.170       500
ss_cold       1.039     0.070    0.444   0.247   0.063     0.118       553
ss_hot        1.068     0.105    0.238   0.388   0.114     0.209       572
ff_cold       0.963     0.067    0.523   0.247   0.066     0.126       427
ff_hot        1.002     0.102    0.309   0.388   0.115     0.223       442
ss_lowrc_hot  1.116     0.107    0.194   0.384   0.127     0.234       436
============  ========  =======  ======  ======  ========  ==========  ======

The stack budget of ``budget`` in the study adds these parts by hand, with
the RL drop at the nominal PTAT side current and the tail at VT. It gives
tail margins 2 to 3 mV above the simulated ones, because the tail sits that
far below VT, and input margins 9 to 10 mV below them, on the safe side.
The test ``test_committed_unit_at_ss_cold`` holds the two within 10 and
20 mV.

The VB window is the range of a fixed VB over which both margins hold,
scanned in 5 mV steps with the same unit. It is given in the table below
with the replica's VB.

============  ===========  ==========  ===========  ===========
Corner        Window (V)   Replica VB  From the     From the
                           (V)         lower edge   upper edge
============  ===========  ==========  ===========  ===========
tt            1.065-1.400  1.127       62 mV        273 mV
ss_cold       1.045-1.470  1.076       31 mV        394 mV
ss_hot        1.115-1.300  1.208       93 mV        92 mV
ff_cold       1.020-1.520  1.042       22 mV        478 mV
ff_hot        1.100-1.345  1.173       73 mV        172 mV
ss_lowrc_hot  1.170-1.255  1.226       56 mV        29 mV
============  ===========  ==========  ===========  ===========

The window is 85 mV wide at ss_lowrc_hot, 185 mV at ss_hot and 245 mV or
more elsewhere. The six windows overlap from 1.170 to 1.255 V, which is the
window of ss_lowrc_hot, so with these ideal tail currents a fixed VB in that
range would hold both margins of the committed size at the six corners too.
The replica instead holds the tail margin near 150 mV and follows the input
devices' threshold, which a fixed voltage does not. It sits near the lower
edge of the window, the tail's, at the cold corners, in its middle at ss_hot
and 29 mV under the upper edge, the input's, at ss_lowrc_hot. For the
400 uA sizes at commit d5d3587 the window at ss_lowrc_hot was 15 mV wide
(1.200 to 1.215 V), with the replica's VB of 1.257 V above it.

6.9 Against the Feasibility Aid
-------------------------------

The feasibility aid of the architecture (its FGU stack over five corners,
with an ideal reference current, an ideal VB, ideal RL and gate resistors
and 60 fF per output) was run by hand twice, against the sizes of the first
run of the study and not against those of Section 6.6. Its own example takes
a pair of 6/0.15 um in two fingers, followers of 4/0.15 um, RL of 1.5 kOhm,
300 uA of tail into a 16/0.5 um mirror, 2 kOhm gate resistors and
VB = 1.45 V. The first run's sizes are six units of 5/0.25 um per side,
followers of 3/0.15 um, RL of 750 Ohm, a 300 uA tail, a gate pfet of
0.42/1 um and a set resistor of 33.77 kOhm. As close as the aid's parameters
allow, they are a pair of 30/0.25 um in two fingers, followers of
3/0.15 um, RL of 750 Ohm, 300 uA into a 32/0.5 um mirror, 36 kOhm gate
resistors and VB = 1.123 V, the replica's VB at tt. The table below gives
both beside the study. The study's column is the check of the first run's
sizes in ``make study`` at commit dccde5d, which were the committed sizes
when it started, with the fixed tail factors of that run.

=========  ============================  ============================  ============================
Corner     Aid, its example              Aid, first run's sizes        Study, first run's sizes
           (dB, GHz, tail mV, input mV)  (dB, GHz, tail mV, input mV)  (dB, GHz, tail mV, input mV)
=========  ============================  ============================  ============================
tt         8.9, 1.42, 150, 105           10.7, 2.13, 177, 281          10.47, 1.29, 150, 294
ss -40 C   10.8, 1.46, 151, 101          11.4, 2.14, 150, 267          10.15, 1.14, 119, 407
ss 85 C    8.2, 1.30, 59, 94             9.9, 1.93, 144, 193           10.19, 1.18, 184, 119
ff -40 C   9.6, 1.57, 243, 103           11.5, 2.42, 205, 383          9.86, 1.52, 115, 478
ff 85 C    6.9, 1.37, 138, 82            10.0, 2.18, 209, 306          10.26, 1.55, 174, 180
=========  ============================  ============================  ============================

The aid's example misses the tail margin at ss 85 C with 59 mV, because its
VB is fixed while the FGU's threshold falls with temperature. With the first
run's sizes the aid and the study differ in six ways. The aid's tail stays
at 300 uA at every corner, where the PTAT tail runs from 210 to 408 uA, so
its margins at the hot corners are wider and its gain at the cold corners
higher. Its VB stays at 1.123 V, where the replica moves it from 1.033 to
1.215 V. Its RL is 750 Ohm at every corner, where the res_high_po runs from
635 to 863 Ohm. Its gate resistor is ideal. Its pair is one device of two
fingers per side on the kit's ngspice library, where the study has six
nf = 1 units on the combined library. Its load is 60 fF per output, where
the study's is 80 fF with the junctions of Section 6.2. The aid's bandwidth
is 0.84 GHz higher at tt, which the lighter load, the ideal gate resistor
and the two-finger pair's smaller drain junction may all explain, and the
causes were not separated. At tt and VB = 1.123 V the first run's testbench
gives a tail margin of 150.4 mV with six units, 155.4 mV with one two-finger
device per side and 176.7 mV with that device on the kit's library, which is
the aid's 177 mV. These three runs were made by hand with the first run's
deck changed in those ways, at tt only.

6.10 Open Points
----------------

The replica draws 142 to 280 uA including IREF, 199 uA at tt, which is more
than half of one FGU's tail. Its scaled half takes 87.5 uA of it at tt and
the bias feed, the reference and the OTA the rest. A divider of four would
halve the scaled half and save about 44 uA at tt. The eight units per side
allow it, and it was not simulated.

The replica has no enable. With EN low the bias cell cuts IREF, and VB must
then be pulled to VSS by a switch of its own, as architecture section 4.3
requires.

Mismatch was not simulated. The OTA's input offset and the mirror errors of
the set current move the tail margin directly, against 19 mV of room at
ff_cold in the study, 15 mV on the extracted cell (Section 7.2) and 4.9 mV
at the crossing ss_lowrc_cold (Section 8), which the study does not hold.

The precharge switches that short the FGU's coupling nodes to VB load the
replica's output while PC is high, and the settling of VB after PC falls
was not simulated.

At the ss corners, ss_lowrc_hot among them, the kit's BSIM4 parameter check
writes warnings to ``bsim4v5.out`` in the run folder, that A2 of 1.008 is
set to 1 in the bin of the 0.42/1 um gate pfet and that Eta0 is negative in
the bin of the 2/1 um nfet loads. At the ff corners the screen and the
shortlist also warn that Eta0 is negative in the bin of the 4/0.15 um nfets,
which the chosen size does not use. The runs complete, and the study does
not treat these as errors.

7 The FGU, Replica and Coupling Cells
=====================================

The cells fgu, vb_replica and coupling draw the sizes of Section 6 and the
coupling of architecture section 4.2. Every device is one instance, no ideal
element is in any of them, and each passes drc, lvs and extraction in
``make signoff`` at commit dccde5d and again in ``signoff run
signoff/vga.toml`` at commit c80557b, with the set resistor of 29.99 kOhm.
Their figures are given in the table below, from the run at dccde5d. The run
at c80557b gives the same three areas. ``make layout`` at commit 5931401
draws vb_replica in the same 39.37 x 43.27 um, with its set resistor 29.13 um
long in place of 26.22 um. The wiring capacitance was not measured again.

==========  ================  ==========  =======  ==============  =============
Cell        Size (um)         Area (um²)  Devices  Wiring (fF)     Share (um²)
==========  ================  ==========  =======  ==============  =============
fgu         19.15 x 52.16     1002.8      40       107.7           750
vb_replica  39.37 x 43.27     1705.7      34       294.3           none
coupling    51.51 x 39.45     2020.7      16       185.7           1100
==========  ================  ==========  =======  ==============  =============

The fgu cell is drawn as the VGU is, from the tail up: the tail mirror, the
pair, the two RL strings over the pair's outputs, the followers with each
source over its string's top end, and the gate pfets in an n-tap ring. The
gate and source tracks of each follower stay under the device, and each gate
pfet's gate-side terminal lies over its follower's gate, so that the active
inductor's gate node carries no long track. The vb_replica cell draws the
study's subcircuit device for device in an nfet row, a MOS capacitor row, a
pfet row and three resistor strings, and its test holds the two netlists
equal. The coupling cell holds the 1 pF MiM pair (two units of 15.6 um per
side, 0.992 pF nominal), two res_xhigh_po strings of 200 kOhm to BIAS, and two
transmission gates on PC and PCB. Its top plates face the VGU, because their
capacitance to the substrate is the smaller. The cell was redrawn for the
whole block with its two plates in facing rows (Section 10.1). At commit
debca7c it is 48.91 x 36.85 um, 1791.6 um² in signoff's figure, with
167.3 fF of wiring.

7.1 Testbenches
---------------

The bench ``benches/fgu_op.sp`` takes the operating point of one FGU with its
gates at VB from the replica. Both take their references from a PTAT voltage
across a res_high_po resistor, as vgu_ac does, with 350 uA into the tail's
diode at tt (a PTAT voltage of 2.009 V at 300.15 K) and one unit's share
into the replica. The margins are read from shadow devices that copy the
terminal voltages of a tail unit and of an input unit on each side, because
the devices of an extracted cell cannot be probed by name. The bench ``benches/fgu_ac.sp`` drives the FGU's gates with 1 V
differential on VB and takes the gain at the gates of a VGU behind a coupling
cell out of precharge, at VCTRL of 1.1, 1.35 and 1.6 V, in an AC sweep from
1 MHz to 10 GHz at 20 points per decade. Its post script
``kabcellkit/measure/fgu_ac.py`` prints the least 10 MHz gain and the least
upper -3 dB frequency of the three, and gives no value when a setting does
not fall 3 dB within the sweep or the sweep does not run from 1 MHz to
10 GHz. The sweep reaches past 5 GHz because the schematic's bandwidth lies
at 4.9 to 6.7 GHz. From commit 198950d to a864f1c it ended at 5 GHz, which
left the schematic run without a value.

7.2 Results
-----------

The table below gives the figures of the extracted cells at the six corners
of the sign-off configuration, from ``signoff sim signoff/vga.toml fgu_op
fgu_ac --out build/sim_extracted`` at commit a864f1c after ``make layout``.
VB is the vb_v that fgu_op prints. The schematic's bandwidth comes from
``signoff sim signoff/vga.toml fgu_ac --schematic --out build/sim_schematic``
at the same commit, and ``signoff sim signoff/vga.toml fgu_op --schematic``
at commit 5931401, which holds the same circuits, gives the same margins and
VB as the extracted cells.

============  =====  =====  ===========  ===========  =========  =========
Corner        VB     Gain   Bandwidth    Schematic    Tail       Input
              (V)    (dB)   (MHz)        bandwidth    margin     margin
                                         (MHz)        (mV)       (mV)
============  =====  =====  ===========  ===========  =========  =========
tt            1.127  9.89   1204         5679         145        290
ss_cold       1.072  9.52   1083         5159         122        388
ss_hot        1.202  9.70   1069         4894         171        132
ff_cold       1.048  9.43   1396         6726         115        466
ff_hot        1.180  9.73   1387         6499         157        202
ss_lowrc_hot  1.220  9.00   1346         5849         140        75
============  =====  =====  ===========  ===========  =========  =========

Every own row of the unit holds at the six corners after extraction: the
gain is 9.00 dB or more against 6 dB, the bandwidth 1069 MHz or more against
1000 MHz, the tail margin 115 mV or more against 100 mV and the input margin
75 mV or more against 50 mV. The tail margin binds at ff_cold and the input
margin at ss_lowrc_hot. Against the 400 uA sizes at commit dccde5d, the gain
fell by 0.2 to 0.5 dB at four corners of the specification and rose by
0.25 dB at ss_hot, the bandwidth fell by 43 to 92 MHz, and the input margin
rose by 33 to 54 mV. The extracted figures equal those of ``make crossings``
at commit c80557b, whose fgu_ac sweep ended at 5 GHz, within 1.1 MHz.

The schematic's bandwidth is 4.3 to 4.8 times the extracted one, because
its devices carry no junctions and its cells no wiring, while the active
inductor's peaking makes the response fall steeply once they are added. The first sizes of the
study, with 60 fF and no junctions, reached only 885 to 940 MHz at ss_cold
when drawn, and Section 6 gives how the study was changed for it.

With the fault mim_open_lvs planted, signoff still extracts the coupling cell
and runs the benches on it: a trial entry with the same patch against the
row fgu_gain ran fgu_ac on the cut layout of the 400 uA sizes at commit
dccde5d and found 9.19 dB at ss_hot against 9.45 dB, so one cut unit of two
leaves that row passing. This trial was a fault entry added by hand for one
run and not kept.

8 Crossed Corners
=================

The specification moves the kit's resistors and capacitors with its
transistors, high at ss and low at ff. The crossed corners move them against
the transistors. The units' tails copy a PTAT voltage across a res_high_po,
so a low resistor raises every tail on slow devices, whose stack is the
tightest, and a high resistor starves fast ones. ``make crossings`` runs the
units' own benches vgu_ac, fgu_op and fgu_ac on the extracted cells at every
corner of ``signoff/crossings.toml``, which includes ``signoff/vga.toml``
and adds the crossings that run outside CI. The crossing ss_lowrc_hot is a
corner of ``signoff/vga.toml`` itself (Section 8.3).

8.1 Corners
-----------

The crossings are given in the table below with the PTAT reference current
of the vgu_ac bench at each, from ``make crossings`` at commit c80557b. The
reference is 348.5 uA at tt, and the ratio is the tail factor that both
studies take at the corners they hold.

==============  ===========  ==========  =========  ==============  =====  ==============
Corner          Transistors  Temp (C)    R and C    Reference (uA)  Ratio  Run
==============  ===========  ==========  =========  ==============  =====  ==============
ss_lowrc_cold   ss           -40         low        335.1           0.962  make crossings
ss_lowrc_hot    ss           85          low        487.7           1.400  sign-off and CI
ff_highrc_cold  ff           -40         high       236.3           0.678  make crossings
ff_highrc_hot   ff           85          high       343.8           0.987  make crossings
sf              sf           27          typical    348.5           1.000  make crossings
fs              fs           27          typical    348.5           1.000  make crossings
==============  ===========  ==========  =========  ==============  =====  ==============

8.2 Results
-----------

The table below gives every own row of the two units on the extracted cells
at all 11 corners, from ``make crossings`` at commit c80557b. The columns
are the rows vgu_gain_range, vgu_vctrl_high, vgu_slope, vgu_bandwidth,
fgu_gain, fgu_bandwidth, fgu_tail_margin and fgu_input_margin in that order,
and the first line gives their limits. The first six corners are those of
the sign-off configuration, and the last five run outside CI.

==============  ========  ========  ========  ========  ========  ========  ========  ========
Corner          Range     Top       Slope     VGU bw    Gain      FGU bw    Tail      Input
                (dB)      (V)       (dB/V)    (MHz)     (dB)      (MHz)     (mV)      (mV)
==============  ========  ========  ========  ========  ========  ========  ========  ========
Limit           ≥ 15      ≤ 1.65    ≤ 100     ≥ 1000    ≥ 6       ≥ 1000    ≥ 100     ≥ 50
tt              21.21     1.58      40.01     1375      9.893     1204      144.8     290.1
ss_cold         21.54     1.52      51.29     1352      9.516     1084      122.0     387.7
ss_hot          20.05     1.52      37.13     1023      9.704     1069      170.9     132.3
ff_cold         21.57     1.61      47.94     1840      9.429     1397      114.8     466.0
ff_hot          21.04     1.64      33.93     1428      9.731     1388      156.5     202.3
ss_lowrc_hot    19.03     1.50      35.91     1042      9.001     1346      139.9     75.24
ss_lowrc_cold   21.13     1.52      46.96     1415      9.672     1320      104.9     353.8
ff_highrc_cold  22.27     1.60      53.02     1606      9.251     1132      131.0     496.6
ff_highrc_hot   21.38     1.64      36.86     1400      9.725     1134      186.3     250.1
sf              21.59     1.60      39.25     1447      9.967     1247      143.1     330.8
fs              21.22     1.57      40.80     1276      9.795     1166      146.3     249.0
==============  ========  ========  ========  ========  ========  ========  ========  ========

Every own row holds at every corner. The least gain of both units is at
ss_lowrc_hot, 19.03 dB of range for the VGU and 9.001 dB for the FGU. The
VGU's window top reaches 1.64 V at ff_hot and ff_highrc_hot, and its slope
is steepest at ff_highrc_cold with 53.02 dB/V, where a chain of two units
would fall at about 106 dB/V. The FGU's bandwidth is 1132 and 1134 MHz at the
two ff_highrc corners, above its least of 1069 MHz at ss_hot. The FGU's tail
margin at ss_lowrc_cold, 104.9 mV against 100 mV, is less than at any corner
of the sign-off, where its least is 114.8 mV at ff_cold. The tail runs at
0.96 times typical there, against 0.72 at ss_cold, on slow devices at
-40 C. The replica's set node VT does not follow the resistor's corner
(Section 6.3), so the larger VDSAT of the larger tail is expected to come out
of the margin. Neither study holds this crossing, and that cause was not
checked by simulation.

8.3 The Miss at ss_lowrc_hot
----------------------------

The first run of the crossings was made on the cells and benches of commit
9ddbf0c, which holds neither ``signoff/crossings.toml`` nor the make target.
It found one miss, the FGU's input margin at ss_lowrc_hot with the 400 uA
sizes. The
table below gives the FGU's rows there in that run and in the run at
c80557b with the 350 uA sizes, against the limits of Section 8.2. The VGU's
rows were the same in both runs at every corner.

================  =============  =============
Row               9ddbf0c        c80557b
                  (400 uA)       (350 uA)
================  =============  =============
fgu_gain          6.463 dB       9.001 dB
fgu_bandwidth     1671 MHz       1346 MHz
fgu_tail_margin   138.6 mV       139.9 mV
fgu_input_margin  12.05 mV       75.24 mV
================  =============  =============

At ss_lowrc_hot the PTAT tail runs 1.40 times typical, because the
reference's res_high_po is at its low corner, and the devices are slow and
hot. The follower's VGS and the input units' VDSAT grow with the current,
and the input devices come near the triode region, so their gm and the gain
fall with the margin. ``make study`` at commit d5d3587 shows it on the
400 uA sizes. At ss_lowrc_hot their follower VGS is 1.143 V and their input
VDSAT 136 mV, against 1.090 V and 121 mV at ss_hot, and 0.141 V across the
input units leaves 14 mV of input margin. At ss_hot, with the resistor high,
the tail runs 1.05 times and the same sizes keep 80 mV.

The FGU study now holds ss_lowrc_hot in its screen and its confirmation
(Section 6.4), and its recommendation takes the tail to 350 uA and the set
resistor to 29.99 kOhm, with the pair and the loads unchanged. On the
extracted cell the input margin at ss_lowrc_hot is then 75.24 mV and the gain
9.001 dB. The VGU study does not hold the crossing, and the VGU's rows hold
there on the extracted cell.

ss_lowrc_hot is now a corner of ``signoff/vga.toml``, so CI runs every bench
there. ``signoff run signoff/vga.toml`` at commit c80557b gave the own rows
at its six corners with the values of the first six lines of the table in
Section 8.2. A crossing at which a unit misses one of its own rows is moved
into ``signoff/vga.toml`` in the same way once it is mended, and the other
five stay in ``signoff/crossings.toml``.

9 Bias and Sequencer
====================

The bias cell sets every tail from one PTAT current. Current sources of a
pfet_01v8 mirror on PG feed the centre emitter E1 of a 1:8 PnpArray with two
units and, through R1, the eight outer emitters with one. An nfet-input
amplifier compares E1 with the top of R1 and drives PG, so the current is
delta-VBE over R1, VT ln 16 / R1. A pfet's threshold near 1.0 V at 0.5 um
length leaves no room for the usual diode-connected pfet on a PNP in 1.8 V,
which is why the core uses the amplifier (Section 6.1 of the design
review). A fifth unit on PG feeds NX, an nfet diode whose mirror sinks four
units from PO, a pfet diode. Eight units on PO feed each tail reference, two
4/0.5 um diodes of the block's 8-unit tails, so every reference runs at 1:4
of its tail. Four more units on PO feed the VB replica's reference IREF.
Section 12 gives the reasons for this arrangement, which replaced a core of
single small devices.

VBL is one core unit's current through R2 into a lone PNP. R1 is one
26.6 um segment of res_high_po 1.41 um and R2 seven such segments, so
VBL = VBE + 7 VT ln 16 at a ratio that the resistor's corner cannot move.
The start-up pulls PG down through a 2/1 um nfet while the amplifier's tail
is off, and a 20/10 um pfet capacitor on PG keeps the loop damped. With ON
low, PG, PO and the amplifier's load gate are pulled to VDD, the amplifier's
tail gate, NX, the start-up node, IREF and the four references to VSS, the
start-up's pull-up is cut, and the replica pulls VB to VSS on ONB.

The sequencer makes PC, PCB, ON and ONB from EN. EN charges the delay node D
through ten 40 um segments of res_high_po 0.35 um (about 408 kOhm) into five
10/10 um pfet gates. A 1/0.15 um nfet on the inverted EN discharges D. PC is
the NAND of EN and D after two inverters, and ON is the NAND of the inverted
EN and the inverted D, so the bias is cut only once D is discharged.

9.1 Sizes
---------

The sizes are given in the table below. They are constants of
``blocks/vga/bias.py`` and ``blocks/vga/sequencer.py`` and were chosen by
schematic runs at the five corners and the crossings.

==========================  ========================  =====================================
Device                      Size (um)                 Role
==========================  ========================  =====================================
pfet core unit              24/4                      about 11 uA at tt, five units on PG
nfet amplifier pair         14/2                      four units a side, common centroid
pfet amplifier loads        12/2                      two units a side
nfet amplifier tail, diode  16/2                      one unit each
pfet amplifier feed         6/1                       four, about 44 uA
pfet capacitor on PG        20/10                     the loop's dominant pole
nfet NX mirror              8/8                       one diode, four sinks from PO
pfet output mirror          6/3                       four on PO, eight per reference,
                                                      four on IREF
tail reference diode        4/0.5                     two units of an 8-unit tail
start-up pull-up            pfet 0.42/8               on while ONB is low
start-up sense, kick        nfet 1/1, nfet 2/1
power-down pulls            0.42/0.5                  eleven
R1, R2                      res_high_po 1.41          1 and 7 segments of 26.6 um
delay resistor              res_high_po 0.35          10 segments of 40 um
delay capacitor             pfet 10/10                five
reset                       nfet 1/0.15
first inverter              0.42/0.5 both             long channel against crowbar current
other gates                 inverter 0.42/0.84,
                            NAND2 0.84/0.84,
                            length 0.15
==========================  ========================  =====================================

9.2 Temperature
---------------

The figure below gives the tail reference, copied into an 8-unit tail at
0.5 V, and VBL from -40 to 85 C at tt and at the passives of ss_hot and
ff_hot. It was drawn by ``doc/figures/bias_temperature.py`` from
``make bias-temperature`` on the extracted cells at commit 4f74809. The tail
rises from 277.0 to 400.6 uA at tt, 1.45 times over the range. VBL rises by
13 to 14 mV from -40 to 85 C and stays between 1.2475 and 1.2618 V at the
three corners. The first core's VBL bowed by 8 to 9 mV with its top between
35 and 50 C; with seven segments of R2 on VT ln 16 the PTAT term is a little
larger than the VBE term's slope, so the bow's top moves past 85 C.

.. image:: figures/bias_temperature.png

9.3 Results
-----------

The table below gives the bias and sequencer benches on the extracted cells
at all 11 corners, from ``signoff sim signoff/crossings.toml bias_ptat
sequencer sequencer_pulse bias_pd --samples 0`` on the layout of commit
4f74809. The first six corners are those of ``signoff run signoff/vga.toml``
and the other five those of ``make crossings``. Tail is the first
reference's 8-unit copy, start-up the time from EN's rise until the tail, VB
and VBL stay within 1 % of their final values, and the supply columns the
bias cell's and the replica's currents with EN high. The own rows are
bias_tail (210 to 544 uA), bias_vbl (1.22 to 1.28 V), seq_tpc (1 us or
less), seq_tpc_startup (1.3 or more), seq_restart (1.3 or more) and
bias_powerdown (1 uA or less).

==============  ======  ======  ======  ========  =====  ========  =======  ==========  ======  =======
Corner          Tail    VBL     VB      Start-up  Tpc    Tpc over  Restart  Power-down  Bias    Replica
                (uA)    (V)     (V)     (us)      (us)   start-up           (uA)        (uA)    (uA)
==============  ======  ======  ======  ========  =====  ========  =======  ==========  ======  =======
tt              347.9   1.2572  1.1406  0.329     0.756  2.30      1.62     0.0011      615.2   160.7
ss_cold         245.2   1.2477  1.0737  0.387     0.796  2.06      1.53     0.0002      446.9   111.4
ss_hot          356.2   1.2605  1.2034  0.354     0.901  2.54      1.73     0.0040      610.0   166.2
ff_cold         322.1   1.2476  1.0700  0.296     0.621  2.09      1.42     0.0003      591.4   146.4
ff_hot          460.1   1.2618  1.2029  0.292     0.699  2.39      1.41     0.1079      796.4   215.0
ss_lowrc_hot    457.8   1.2626  1.2039  0.317     0.678  2.14      1.44     0.0040      785.1   212.6
ss_lowrc_cold   325.9   1.2485  1.0857  0.320     0.600  1.87      1.62     0.0002      588.7   147.5
ff_highrc_cold  241.9   1.2467  1.0580  0.359     0.824  2.30      1.59     0.0003      448.6   110.3
ff_highrc_hot   352.8   1.2598  1.1973  0.330     0.930  2.82      1.70     0.1079      612.7   165.6
sf              346.9   1.2548  1.1001  0.337     0.679  2.01      1.48     0.0003      611.9   159.6
fs              347.8   1.2578  1.1796  0.322     0.837  2.60      1.46     0.0060      615.7   161.1
==============  ======  ======  ======  ========  =====  ========  =======  ==========  ======  =======

Every own row holds at every corner. The tails run 0.705 times typical at
ss_cold and 1.32 at ff_hot, within the design range of 0.7 to 1.36 times,
and 1.32 times at ss_lowrc_hot and 0.695 at ff_highrc_cold, where the
first core gave 1.38 and 0.684 times. Tpc is longest at ff_highrc_hot, 0.930 us,
and at ss_hot, 0.901 us, where the delay resistor is high and warm. The
start-up takes 0.29 to 0.39 us, against 0.17 to 0.26 us for the first core,
because PG now carries about 6 pF of gate and capacitor. Its least margin is
1.87 times Tpc at ss_lowrc_cold and 1.41 times the Tpc left after a cut at
ff_hot (row seq_restart). The power-down current is the sequencer's leakage,
0.108 uA at ff_hot and ff_highrc_hot. After a 100 ns EN-low pulse Tpc keeps
0.9994 or more of its full length at every corner (row seq_tpc_kept), and 50
ns after EN falls the delay node lies within 0.002 % of VDD of VSS (row
seq_reset). Shorter EN-low pulses are treated in Section 6.3 of the design
review.

10 The VGA Cell
===============

The cell vga places the units of Sections 5, 7 and 9 as subcells and wires
them, schematic and layout from blocks/vga/vga.py. The signal path is IN,
Cin, FGU1, C1, VGU1, C2, FGU2, C3, VGU2, OUT, with Cin and C2 biased at VB
and C1 and C3 at VCTRL. While PC is high the precharge switches connect the
four VGU-side plates of C1 and C3 (about 4 pF) straight to VCTRL, so VCTRL
must be driven from a low source resistance. The block's figures are measured
with VCTRL from an ideal source. From a 50 kOhm source the enable time exceeds
the specification's 2 us at ss_cold, in a transient run of the extracted vga
outside the repository. Every figure of this section comes from ``make
layout`` and ``signoff run signoff/vga.toml`` at commit debca7c, unless
another run is named.

.. figure:: figures/floorplan.png
   :width: 80 %

   Floorplan of vga, drawn by ``doc/figures/floorplan.py`` from
   build/gds/vga.gds at commit debca7c (``make floorplan``).

10.1 Floorplan
--------------

Two rows of coupling, FGU, coupling and VGU face each other across a band
that holds the sequencer, the VB replica and the bias. The lower row is the
upper one turned by 180 degrees, so the signal runs right along the top,
turns down at the right edge and runs left along the bottom, and both rows
bring their bias pins to the side that faces the band. A channel of met3
tracks lies on each side of the band, and each pin reaches its track by a
met4 column. The block's inputs enter at the upper left and its outputs
leave at the lower left, VCTRL and EN enter at the left edge beside the
band, and VDD and VSS are labelled on the right and left met5 edges.

The coupling cell was redrawn for the block. Its two plates are now single
rows of two 15.6 um units that face each other, N above P, so that both
bottom-plate buses (IN) leave on the left as met3 stubs and both top-plate
buses (OUT) run out over the switches to the right edge, each with a via down
onto its own Rb column. The cross-coupled 2 x 2 array that it replaces gave
the N plate no way out on the left. The two plates are no longer common
centroid, so a gradient across the cell leaves a small difference between
the sides' Cc, which moves only the high-pass corner and the 0.2 dB coupling
loss of one side against the other.

The table below gives each cell's drawn box against its share of the item
budget of architecture section 4.4, as ``make layout`` prints it, with
signoff's area and wiring capacitance.

==========  =====================  ==========  ===========  ===========  =========
Cell        Size (um)              Area (um²)  Share (um²)  Instances    Wiring fF
==========  =====================  ==========  ===========  ===========  =========
coupling    48.91 x 36.85          1802.3      1100         4            167.3
fgu         19.15 x 52.16          998.9       750          2            107.7
vgu         16.33 x 58.53          955.8       750          2            86.4
vb_replica  40.85 x 43.77          1788.0      none         1            309.5
bias        38.33 x 60.36          2313.6      none         1            399.9
sequencer   46.17 x 46.09          2128.0      none         1            223.2
vga         145.95 x 197.72        28857.2     15000        1            2365.2
==========  =====================  ==========  ===========  ===========  =========

The cells take 17,330 um² and the block's bounding box 28,824 um² in
signoff's figure, against the 0.015 mm² target and the 0.02 mm² stretch row.
The row is missed by 44 %. The rows are as tall as the 58 um VGU, so each
37 um coupling leaves a 22 um strip beside it, and the band (60 um) and its
two 10.4 um channels add 81 um of height across the block's full width.
Signoff prints the miss as a note of its spec check. It refuses a pending
row for it, because a stretch row gates nothing.

Since commit 4f74809 the bias cell of Section 12 takes 70.3 x 186.6 um. The
band is then taller and wider than the rows, so the turn and the VDD strap
stand right of the band, and the block's box grows to 54,590 um²
(Section 12.4). The figure above shows the block before that change.

10.2 Signal Routing
-------------------

Every differential pair of nets runs on met4, with a via stack down to the
unit's met2 track or the coupling's met3 stub, and both nets of a pair run
on the same layers. The shorter side of each pair takes a detour of its own
width, so the two sides are equal in length, and ``make layout`` stops where
they differ by more than 1 %. The lengths are taken along the wires' centre
lines from the stack on one pin to the stack on the other, and leave out the
units' own tracks.

============  ===================  =========  =========
Pair          Nets                 P (um)     N (um)
============  ===================  =========  =========
INP-xcin      INP, INN             2.700      2.700
xcin-xfgu1    G1P, G1N             13.510     13.510
xfgu1-xc1     D1P, D1N             8.400      8.400
xc1-xvgu1     G2P, G2N             6.510      6.510
xvgu1-xc2     D2P, D2N             129.210    129.210
xc2-xfgu2     G3P, G3N             13.510     13.510
xfgu2-xc3     D3P, D3N             8.400      8.400
xc3-xvgu2     G4P, G4N             6.510      6.510
xvgu2-OUTP    OUTP, OUTN           11.120     11.120
============  ===================  =========  =========

The turn from VGU1 to C2 is the one long pair. A 0.4 um met4 wire has
about 0.08 fF per um to the substrate by the area and edge capacitance of the
kit's technology LEF, so the turn adds about 10 fF on each side of VGU1's
output, beside the bottom plate of C2.

10.3 Supplies
-------------

VSS runs on a 2 um met5 strap along each row's channel side and up the left
edge, and VDD on a met5 strap along each row's outer side and down the right
edge. Each unit reaches its strap by a via stack from its own supply track,
and the band's cells by met5 fingers, VSS from the left and VDD from the
right. The kit's technology LEF allows 10.17 mA per um of met5 at 90 C, so
one 2 um strap carries about eight times the block's 2.3 mA supply current at
ff_hot (vga_enable at ff_hot, schematic, Section 10.4). The coupling switches'
VDD, which carries only leakage and switching charge, runs on a met3 track in
each channel.

Each supply pin of a unit and of the bias takes three via stacks side by
side and the replica's two, because one via1 cut carries 0.29 mA at 90 C by
the same LEF, while a unit draws up to about 0.49 mA and the bias 0.39 mA.

The cell is extracted with capacitance only. With ``parasitics = "rc"``,
Magic's resistance extraction changes the circuit on the bias cell's
pnp_05v5 (four devices in the layout against three in the schematic), and
signoff refuses it, as the reason in signoff/vga.toml states. ``make
supply-resistance`` therefore flattens vga and extracts the resistance of
VDD and VSS alone with Magic, and kabcellkit/measure/supply_resistance.py
solves the network from each pin. The table below gives the run at commit
481a132. The feed is the last node that every path from the device to the
pin passes, so the figure less the feed is the device's own branch, in which
Magic takes each terminal as one point.

=======  =================  =======  ====================  =======
Unit     VSS to tail (Ω)    Feed     VDD to follower (Ω)   Feed
=======  =================  =======  ====================  =======
xfgu1    40.46              12.48    119.09                28.35
xfgu2    40.66              12.69    116.48                25.74
xvgu1    38.98              11.00    54.81                 23.83
xvgu2    38.10              10.13    53.41                 22.44
=======  =================  =======  ====================  =======

With all four units drawing 0.49 mA at once, as at ff_hot, VSS rises by
7.9 mV at the farthest tail and VDD falls by 35.4 mV at the farthest
follower drain, most of it in the FGU follower's own drain branch. The
benches run on the capacitance-only extraction, so none of this resistance
reaches them.

10.4 Enable Path
----------------

The bench ``benches/vga_enable.sp`` holds EN low for 1 us, raises it and
runs to 4 us, with the inputs at 0.9 V, VCTRL at 1.3 V and 200 fF on each
output. It reads the tail currents from the mirror devices, so it runs on the
schematic only and is not a row. The table below gives the run ``signoff sim
signoff/vga.toml vga_enable --schematic --corner tt`` at commit debca7c, with
the steady figures averaged over 3.9 to 4 us.

==============================  ===============  ==============
Figure                          EN low           EN high
==============================  ===============  ==============
FGU tails (uA)                  0.0000014        340.4
VGU tails (uA)                  0.0000021        326.0
VB (V)                          0.0000001        1.1458
VBL (V)                         0.373            1.2598
VBN1 to VBN4, IREF (V)          0.0000001        0.8306
FGU tail node (V)               0.032            0.3325
VGU tail node (V)               0.490            0.2325
FGU output common mode (V)      1.437            0.690
VGU output common mode (V)      0.490            0.347
Cin and C2 outputs less VB      within 2 nV      -4.0 uV
C1 and C3 outputs less VCTRL    within 3 nV      -0.9 uV
Supply current (uA)             0.0012           1778
==============================  ===============  ==============

Every tail carries its current, the FGU's tail node lies within 0.4 mV of the
replica's, and VB, VBL and every coupling node reach their operating points.
The tails run 0.93 to 0.97 times the bias_ptat figure of Section 9, because
their drains sit at 0.23 to 0.33 V and not at 0.5 V. Tpc is 0.735 us, but VB
reaches 1 % of its final value only 0.740 us after EN rises, because during
precharge it charges the four FGU-side coupling capacitors through the
switches. The FGU gates are then left 13.8 mV below VB when PC falls, and
the VGU gates 0.12 mV from VCTRL. The same bench at ss_cold (commit
481a132) gives VB's
start-up as 1.24 us against a Tpc of 0.766 us and leaves the VGU gates
10.2 mV from VCTRL 50 ns after release, ten times the 1 mV budget. The enable
bench must judge this. Section 13 gives the boost and the bias cut that
answer it, and the vga_enable bench's rows on the extracted block.

11 The Chain
============

11.1 Unit Benches From the Bias Cell
------------------------------------

Since commit a6b9d60 the vgu_ac, fgu_op and fgu_ac benches take VBL, their
tail references and VB from the bias cell and the VB replica, with ON tied
high and ONB low, in place of the ideal sources of Sections 5 and 7. Each
unit takes the reference that it has in the block (VBN1 for the FGU, VBN2 for
the VGU). Only the supplies, VCTRL, the inputs and the loads remain ideal.
The table below gives each row's least margin over the six corners of
signoff/vga.toml and the five crossings of signoff/crossings.toml, on the
extracted cells, with the ideal references (commit 4a22b83) and with the
bias cell (commit a6b9d60).

==================  ==========  =======================  =======================
Row                 Limit       Ideal references         Bias cell
==================  ==========  =======================  =======================
vgu_gain_range      15 dB       19.03 dB, ss_lowrc_hot   19.34 dB, ss_lowrc_hot
vgu_vctrl_high      1.65 V      1.64 V, ff_hot           1.65 V, ff_highrc_hot
vgu_slope           100 dB/V    53.02 dB/V,              52.09 dB/V,
                                ff_highrc_cold           ff_highrc_cold
vgu_bandwidth       1000 MHz    1023.1 MHz, ss_hot       1047.9 MHz,
                                                         ss_lowrc_hot
fgu_gain            6 dB        9.11 dB, ss_lowrc_hot    8.53 dB, ss_lowrc_hot
fgu_bandwidth       1000 MHz    1269.8 MHz, ss_hot       1295.6 MHz, ss_hot
fgu_tail_margin     100 mV      104.9 mV,                113.6 mV,
                                ss_lowrc_cold            ss_lowrc_cold
fgu_input_margin    50 mV       75.2 mV, ss_lowrc_hot    51.5 mV, ss_lowrc_hot
==================  ==========  =======================  =======================

Every row still holds. The bias cell puts 4.3 % more current into the
replica's reference than the ideal copy did at tt, so VB rises by 17 to
20 mV at every corner, the FGU's tail margin gains about 10 mV and its input
margin loses 22 to 25 mV, to 1.5 mV above its limit at ss_lowrc_hot. VBL
from the bias cell lies between 1.2495 and 1.2621 V, which raises the VGU's
window by about 10 mV and brings its top to the 1.65 V limit at
ff_highrc_hot, a crossing that CI does not run.

11.2 Operating Points of the Extracted Block
--------------------------------------------

From ngspice's default first guess Newton fails on the extracted vga, and
the gmin and source stepping that follow can settle on points that are not
the circuit's working state. In a trial of this bench whose seed was an
operating point from the default guess, not kept, 22 of 40 mismatch samples
at tt stopped on an overflow in a poly resistor's body expression, and one
more settled with VB at 3.4 V and a coupling's Rb string near 170 V, a false
point of the kit's poly resistor model. Every bench on the
block therefore takes its operating points from one checked seed.

The seed is the end of ngspice's transient operating point (``optran 0 0 0
2n 3u 1u``), a transient in which every source ramps up from zero over 1 us
and runs on to 3 us, so it follows the physical start-up. A 10 ns step left
one sample (tt, sample 18) on the false Rb point in a second trial, and the
2 ns step does not.
The seed is then judged against the bias_ptat bench, run on the bias,
replica and sequencer schematics at the same corner and seed. The checks are
listed in the table below, and any miss fails the run with every miss named.

==========================================  ========================================
Check                                       Bound
==========================================  ========================================
every node voltage                          VSS - 0.3 V to VDD + 0.3 V
each tail, summed over its mirror devices   0.6 to 1.6 times bias_ptat's copy on the
                                            same VBN
VB and VBL                                  within 0.3 V of bias_ptat's
FGU coupling nodes                          within 5 mV of VB
VGU coupling nodes                          within 5 mV of VCTRL
==========================================  ========================================

The tail and bias bounds are wide because a mismatch sample draws the block
and bias_ptat's circuit apart, with a tail sigma near 10 % and a VB or VBL
sigma near 57 mV in each (design review 4.2). They take about four sigma of
that difference and still refuse a tail at zero or VB at VSS. The seed is
solved at VCTRL = 1.4 V, inside the window at every corner, because below the
window the VGU's tail node falls and its mirror carries only 41 % of its
current at 0.9 V.

A nodeset of every node voltage of the seed is then included in the deck
with reltol 1e-5, and each pass sweeps from it. The deck echoes a marker
before each step's analysis and ngspice's two output streams are written
line-buffered into one log, so a note stands after the step that caused it.
Any note of gmin stepping, source stepping or a transient operating point,
any error, a missing or repeated step, or a log that ends before the pass
does fails the run and names the step (``kabcellkit/block_op.py``, with
``tests/test_block_op.py``).

The kit's ngspice initialisation sets ``ngbehavior=hsa``, under which the
models read W and nf as the kit means them, and signoff runs every deck with
it. The project's own decks ran without it until this bench. At ff_cold the
extracted vga then reads 13.19 dB of loss at VCTRL 1.38 V against 12.41 dB
under the kit's initialisation, and a copy of the 10 MHz pass run without it
gives a range of 43.275 dB and an error of 0.560 dB against 42.43 dB and
0.601 dB. These equal the standalone figures of design review 4.1 (43.27 and
0.560 dB), so its 0.78 dB difference at ff_cold is most likely the missing
initialisation rather than the solver's path.
``spice.run`` now writes the kit's initialisation into every run folder. The
sizing study of Sections 1 to 9 was made without it and has not been rerun.

The vga_enable bench, a transient from EN low that no row reads, has no live
seed to check. Its post script fails any run whose log shows a stepped or
failed solve, and none did at tt, ss_cold and ff_hot on the schematic
(``signoff sim signoff/vga.toml vga_enable --schematic`` at commit 241055c).

``tests/test_ac_bench.py`` runs the ac bench at ff_cold through signoff and
solves two of its VCTRL points again from the default first guess, with no
nodeset: one in the middle of the window and one 0.6 V below its foot, where
the review found the largest difference. Both agree with the pass within
0.01 dB.

11.3 The ac Bench
-----------------

The ac bench (``benches/ac.sp``, run by ``kabcellkit/measure/ac.py`` in
signoff's command form) drives the extracted vga with EN high, an input
common mode of 0.9 V and 200 fF on each output. After the seed it runs two
passes from the nodeset. The first takes the 10 MHz gain at every 10 mV of
VCTRL from 0 to 1.8 V. The window, range, error, slope and maximum gain come
from that pass through ``measure/linearity.py`` with the chain's 1.5 dB
tolerance and the 30 dB error span. The second pass sweeps 1 MHz to 5 GHz at
20 points per decade at the steps inside the window only, and its lowest
upper -3 dB frequency is the bandwidth. Each swept step's 10 MHz gain must
equal the first pass's within 0.01 dB, so that the two passes are known to
have solved the same points.

The table below gives the figures at the six corners of
``signoff/vga.toml`` (``signoff run signoff/vga.toml`` at commit 54cf371),
which the timing run below repeated to the printed digit.

============  ==========  ==========  ============  ==========  ==========  ==========  ==========
Corner        Range (dB)  Error (dB)  Window (V)    Slope       Maximum     Lowest      Core-s per
                                                    (dB/V)      gain (dB)   bandwidth   run
                                                                            (MHz)
============  ==========  ==========  ============  ==========  ==========  ==========  ==========
tt            43.08       0.626       1.05 to 1.60  78.32       10.85       888.4       34.2
ss_cold       44.01       0.590       1.09 to 1.53  100.02      10.47       819.6       36.7
ss_hot        40.19       0.794       0.99 to 1.54  73.08       10.81       712.5       35.3
ff_cold       42.43       0.601       1.16 to 1.61  94.29       7.77        1128.9      37.4
ff_hot        41.12       0.692       1.03 to 1.64  67.41       9.79        986.1       36.9
ss_lowrc_hot  38.69       0.910       0.97 to 1.52  70.35       8.08        776.3       33.1
============  ==========  ==========  ============  ==========  ==========  ==========  ==========

Every locked row holds. The range binds at ss_lowrc_hot, the error there
too, and the bandwidth at ss_hot. Of the project's own rows, vctrl_high holds
with its top at 1.64 V at ff_hot, gain_max holds with 7.77 dB at ff_cold, and
slope misses at ss_cold by 0.02 dB/V, where it is twice the unit's 50.02 dB/V.
The limit of gain_max was set at 5.7 dB from these figures, 2 dB below the
lowest corner, before the row was first met. The lowest bandwidth lies at the
window's foot at every corner. At ss_cold a denser copy of the second pass,
5 mV steps and 40 points per decade over the same window, gave 821.7 MHz
against the bench's 819.6 MHz, at the same step.

At the five crossings of ``signoff/crossings.toml`` (the ac bench of
``make crossings``, outside CI, at commit 88bc793) the range lies between
41.71 and 43.75 dB, the error between 0.534 and 0.675 dB and the bandwidth
between 839.7 and 942.8 MHz.
The window's top reaches 1.65 V at ff_highrc_hot, on the limit, and the slope
104.16 dB/V at ff_highrc_cold, above it.

Each run prints its ngspice children's user and system seconds to its log.
The last column of the table comes from the six corners run one after
another (``signoff sim signoff/vga.toml ac --samples 0 -j 1`` at commit
88bc793, 3 min 41 s in all), while the test suite ran beside them. In the
whole run above, eight runs side by side, the corners took 32.9 to 40.4 and
the 40 samples 30.8 to 42.9 core-s. Every run stays within the 45 s of
architecture section 9. About 7 to 10 s go to the seed and its bias_ptat
reference, 16 to 21 s to the 10 MHz pass and 7 to 10 s to the 45 to 62
sweeps. The draft bench before this method, which solved every step from the
default guess, took 42 to 123 s a corner and about 55 s a sample. Those
figures are the draft's own and were not run again. The whole run took
9 min 34 s on the 8-core machine, of which the spec check took 326 s and the
faults 248 s.

.. figure:: figures/ac_gain.png

   10 MHz gain of the extracted vga against VCTRL at the six corners, with
   each window drawn heavier and the ±1.5 dB band about its line.

.. figure:: figures/ac_bandwidth.png

   Upper -3 dB frequency over each corner's window.

11.4 The Chain Against the Unit and the Paper
---------------------------------------------

Both VGUs share VCTRL, so the chain should read twice one unit in dB plus the
fixed gain of the FGUs and couplings (finding 2.6). The table below sets the
chain's figures beside twice those of the vgu_ac bench at the same corner,
and gives the spread of the chain's gain less twice the unit's over the
chain's window (``doc/figures/ac_chain.py --unit-runs``, from the ac and
vgu_ac runs of ``signoff run signoff/vga.toml`` at commit 54cf371). The unit's window is taken at its own
0.75 dB tolerance and its error over 15 dB.

============  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner        Range (dB)  Twice the   Error (dB)  Twice the   Slope       Twice the   Spread
                          unit                    unit        (dB/V)      unit        (dB)
============  ==========  ==========  ==========  ==========  ==========  ==========  ==========
tt            43.08       41.84       0.626       0.623       78.32       78.94       0.012
ss_cold       44.01       44.02       0.590       0.589       100.02      100.04      0.013
ss_hot        40.19       40.19       0.794       0.796       73.08       73.07       0.008
ff_cold       42.43       42.44       0.601       0.599       94.29       94.31       0.012
ff_hot        41.12       41.11       0.692       0.697       67.41       67.39       0.015
ss_lowrc_hot  38.69       38.69       0.910       0.907       70.35       70.34       0.010
============  ==========  ==========  ==========  ==========  ==========  ==========  ==========

The chain's gain is twice the unit's plus 14.2 to 17.8 dB, constant within
0.015 dB over the window at every corner. Error and slope agree to 0.005 dB
and 0.7 dB/V. The range differs only at tt, where the unit's 0.75 dB window
ends one step short of the chain's at each end.

The paper on the inductorless wideband dB-linear VGA with a self-compensated
triode transistor reports its measured chip in Section IV. It gives a range
of 40 dB (-19 to 21 dB) over VCTRL 0.94 to 1.20 V, about 154 dB/V, with an
error below 1 dB, a maximum gain of 28 dB below that window, more than 4 GHz
of bandwidth and 3.9 mW, in a 65 nm process. The block here reaches 38.7 to
44.0 dB within 1.5 dB and 0.53 to 0.91 dB of error over 30 dB at every corner
and crossing, over a window 0.42 to 0.61 V wide at 67 to 104 dB/V, with a
lowest bandwidth of 0.71 GHz into 200 fF. Its maximum gain in the window is
7.8 to 10.9 dB, against the paper's 21 dB at the window's top.

11.5 Mismatch
-------------

The rows gain_error_mc and vctrl_high_mc run the ac bench on 40 fixed-seed
mismatch samples at tt (``signoff run signoff/vga.toml`` at commit 54cf371).
Every sample's error lies between 0.585 and 0.666 dB, against 1.5 dB, and
its range between 41.21 and 43.23 dB. The window's top spreads from 1.44 to
1.73 V with a sigma of 70 mV and passes the 1.65 V limit in 13 samples, so
vctrl_high_mc stood in ``signoff/pending``. The top follows the seed's VBL,
which spreads from 1.151 to 1.365 V with a sigma of 53 mV, with a
correlation of 0.996 and 1.30 V of top per volt of VBL. The bias core's
amplifier offset moves VBL (design review 4.2).

With the redrawn core of Section 12 (``signoff sim signoff/vga.toml ac
--samples 40`` at commit 4f74809) the seeds' VBL spreads from 1.2461 to
1.2694 V with a sigma of 6.8 mV, the window's top from 1.58 to 1.61 V with a
sigma of 10 mV, and vctrl_high_mc holds. The error runs from 0.590 to
0.660 dB and the range from 41.79 to 43.33 dB. With the top on a 10 mV grid,
its correlation with VBL falls to 0.89.

.. figure:: figures/ac_mc.png

   Gain error of the 40 mismatch samples at tt.

11.6 The Range Fault
--------------------

The fault mim_open_range (``tests/faults/mim_open_range.patch``) draws C2 as
a cell of its own, coupling_cut, with the met4 straps of both OUTP units
erased, so both top plates of that side float and FGU2's positive input
keeps only its Rb string and precharge switch. The schematic is unchanged, so
lvs of vga fails, and signoff still extracts and simulates the layout. The
cut plates have no DC path, on which ngspice finds the matrix singular. The
ac bench therefore gives every net that only capacitors, MOS gates or
resistor bodies reach 1 TOhm to ground, in a copy of the netlist, and names
those nets in its log. The clean block has none, so its figures are
untouched.

The same opening was run first on the schematic, with each OUTP unit's top
plate of C2 on a node of its own, through a patch applied to a copy by hand
and not kept. The table below gives gain_max (dB) against its 5.7 dB limit,
with ``signoff sim signoff/vga.toml ac --samples 0`` on the schematic and on
the cut layout at commit 54cf371, and the clean figures of the same bench.
A dash is a corner that was not run on the clean schematic.

============  ===============  =============  ============  ==========
Corner        Clean schematic  Cut schematic  Clean layout  Cut layout
============  ===============  =============  ============  ==========
tt            11.87            4.06           10.85         2.60
ss_cold       11.39            3.30           10.47         2.29
ss_hot        -                3.57           10.81         2.58
ff_cold       -                1.40           7.77          0.15
ff_hot        -                3.41           9.79          2.14
ss_lowrc_hot  -                1.63           8.08          0.42
============  ===============  =============  ============  ==========

The cut fails gain_max at every corner, by 1.6 to 5.6 dB on the layout. The
layout loses 7.6 to 8.2 dB of maximum gain, more than the 6.0 dB of one lost
side, and the range and error stay within 1.3 dB and 0.003 dB of the clean
block's, as finding 2.4 foresaw. The cut schematic also drops the lowest
bandwidth to 35 to 44 MHz, which the layout does not (739 MHz or more).

12 The Bias Core's Offset
=========================

12.1 Offset Budget of the First Core
------------------------------------

The core's amplifier holds E1 equal to RT, so its input offset adds to
delta-VBE. Every tail moves by the offset over delta-VBE (53.5 mV at 27 C)
and VBL by R2/R1 = 10 times the offset. A current error between the mirror
units also moves the core. One between the R1 branch and the E1 branch
shifts delta-VBE by VT times the error, and one between the R1 branch and the
VBL branch moves VBL by the whole drop across R2 (535 mV) times the error.

The table below gives the budget device by device. Each device's threshold
sigma is the kit's coefficient over the root of its gate area (3.36 mV um
for nfet_01v8 and 5.86 mV um for pfet_01v8). The sensitivity of a tail and of
VBL to 1 mV on each gate was read from the schematic at tt, with a 1 mV
source in series with that gate and one operating point per device. That
run was made outside the repository and is not kept. The resistors' sigma
comes from the kit's model by hand. A res_high_po has a head of about
690 Ohm whose resistance varies by 6.3 % over the root of its width, and a
body that varies by 2.06 % over the root of its area, so one 0.35 by 3.8 um
segment of 4454 Ohm varies by 2.0 %. Terms of one row add in quadrature over
the devices that the row counts.

=========================  =====  ==========  ===========  ===========
Devices                    Count  Vt sigma    Tail sigma   VBL sigma
=========================  =====  ==========  ===========  ===========
pfet loads, 5/0.5          2      3.71 mV     7.1 %        37.1 mV
R1 mirror unit, 10/0.5     1      2.62 mV     4.9 %        25.3 mV
VBL mirror unit, 10/0.5    1      2.62 mV     0.0 %        16.9 mV
E1 mirror unit, 10/0.5     1      2.62 mV     1.6 %        8.5 mV
input pair, 10/2           2      0.75 mV     1.9 %        10.1 mV
tail reference diode       1      2.38 mV     2.0 %        0.0 mV
reference units, 10/0.5    4      2.62 mV     1.6 %        0.0 mV
R1 and R2, 0.35 um         1, 10  2.0 %       2.0 %        11.2 mV
Sum in quadrature                             9.6 %        50.8 mV
=========================  =====  ==========  ===========  ===========

The input pair's terms check the method by hand. One 10/2 um device has a
sigma of 3.36 / 20^0.5 = 0.75 mV, which moves VBL by 10 x 0.75 = 7.5 mV and
a tail by 0.75 / 53.5 = 1.4 %; the gate-offset runs read 7.2 mV and 1.4 %.
The pfet units run at a gm/ID of 18.5 /V, close to weak inversion, so every
millivolt of their threshold costs 1.9 % of current. Over 40 fixed-seed
samples at tt, bias_ptat gives a VBL sigma of 56.7 mV and tail sigmas of
9.4 to 10.8 % of about 350 uA on the schematic (``signoff sim signoff/vga.toml
bias_ptat --schematic --samples 40`` at commit 68bd60e), and 47.7 mV and 7.4
to 8.9 % on the extracted bias (at commit fde94dc). The budget predicts
50.8 mV and 9.6 %. It leaves out the current factor's mismatch, which the
samples include.

12.2 The Redrawn Core
---------------------

Three changes carry most of the budget. The resistors move to 1.41 um
res_high_po, whose head is a smaller share of a longer segment, so one
segment of R1 varies by 0.37 % in place of 2.0 %. The amplifier's pair grows
to four 14/2 um units a side in a common-centroid `DiffPair` with its own
ring, and its loads to two 12/2 um units a side in a `Mirror`. The core's
mirror units grow to 24/4 um, which lowers their gm/ID to about 10 /V and
their threshold sigma to 0.60 mV.

Long units for every branch would put about 35 pF of gate on PG, the node
that the amplifier drives, and the 36 reference units alone would take over
3000 um2. PG therefore carries only the five precise units (two on E1, one
each on RT, VBL and NX). NX feeds an nfet diode whose mirror sinks four units
from PO, a pfet diode that drives the 6/3 um reference units at 11 uA each.
PO is a diode node, so its gates settle with its own gm and stay out of the
loop.

Each tail reference gets two diode units and eight reference units, because
one 4/0.5 um diode against the unit's eight 4/0.5 um tail devices holds
2.0 % of tail sigma by itself. Two E1 units raise delta-VBE to VT ln 16
(71.7 mV at 27 C), so the amplifier's offset costs 1.4 % of tail per
millivolt in place of 1.9 %, and R2/R1 falls to seven segments. R1 is one
segment of 26.6 um.

The loop drives about 6 pF on PG, where the first core drove about 1 pF. The
pair's gates load E1 and RT and the loads' gates load ND, and with 24/4 um
loads or without a capacitor on PG the loop rang at the cold corners and
took 0.4 us to more than 2 us to settle to 1 % on the schematic. A 20/10 um
pfet capacitor on PG moves the dominant pole down, and the 12/2 um loads
keep ND's pole above the loop's crossing. The kick nfet grows to 2/1 um and
the amplifier's feed to four 6/1 um units (44 uA), so that PG still travels
in about 100 ns. A stronger start-up sense ended the kick too early and a
resistor in series with the capacitor slowed the settling, so neither is
used.

The table below gives the redrawn core's budget in the same way as Section
12.1, with the sensitivities read from the schematic at tt.

=========================  =====  ==========  ===========  ===========
Devices                    Count  Vt sigma    Tail sigma   VBL sigma
=========================  =====  ==========  ===========  ===========
R1 mirror unit, 24/4       1      0.60 mV     0.63 %       3.55 mV
VBL mirror unit, 24/4      1      0.60 mV     0.00 %       2.57 mV
input pair, 14/2           8      0.64 mV     0.59 %       3.33 mV
pfet loads, 12/2           4      1.20 mV     0.69 %       3.82 mV
E1 mirror units, 24/4      2      0.60 mV     0.12 %       0.69 mV
NX mirror unit, 24/4       1      0.60 mV     0.46 %       0.00 mV
NX diode and sinks, 8/8    5      0.42 mV     0.28 %       0.00 mV
PO diode and units, 6/3    12     1.38 mV     0.39 %       0.00 mV
tail reference diodes      2      2.38 mV     1.46 %       0.00 mV
R1 and R2, 1.41 um         1, 7   0.37 %      0.37 %       1.98 mV
Sum in quadrature                             2.0 %        7.0 mV
=========================  =====  ==========  ===========  ===========

The pair's terms again check the method by hand. Four 14/2 um units a side
give 3.36 / 28^0.5 / 4^0.5 = 0.32 mV a side, which moves VBL by
7 x 0.32 = 2.2 mV and a tail by 0.32 / 71.7 = 0.45 %; the gate-offset runs
read 2.36 mV and 0.42 %. The bench's own copy of a unit's tail, eight
4/0.5 um devices, adds 0.72 % to each tail that it reads, so the budget for
the bench's tails is 2.1 %.

12.3 Spread Over 40 Samples
---------------------------

The table below gives the spread of bias_ptat over its 40 fixed-seed samples
at tt, from ``signoff sim signoff/vga.toml bias_ptat fgu_op --samples 40``
on the schematic and on the extracted cells of commit 4f74809, beside the
budget of Section 12.2. The rows hold a tail's sigma over its mean at 3 % or
less and VBL's sigma at 10 mV or less. The design aimed at 2.3 % and 7 mV,
three quarters of the rows, because a sigma from 40 samples scatters by
about 11 %.

==================  ======  ===============  ===============  ===========
Figure              Budget  Schematic        Extracted        Row
==================  ======  ===============  ===============  ===========
tail sigma / mean   2.1 %   2.08 to 2.64 %   2.31 to 2.70 %   3 %
VBL sigma           7.0 mV  7.12 mV          7.71 mV          10 mV
VBL, least          -       1.2448 V         1.2376 V         1.22 V
VBL, greatest       -       1.2714 V         1.2759 V         1.28 V
==================  ======  ===============  ===============  ===========

Every row holds over the samples, and the spreads fell by three to six
times from the first core. The budget meets both aims, but the samples miss
them. VBL's sigma lies 2 % and 10 % over 7 mV, within the scatter of a
40-sample sigma. The tails lie between 10 % under the aim and 17 % over it. The budget
counts only the threshold, while the samples also draw the current factor,
which weighs most on the 4/0.5 um diodes and tail devices. Those two terms
alone give 1.6 % of threshold mismatch, so the tail aim cannot be met
without a third diode unit per reference (44 uA more each at tt) or longer
tail devices in the units. The first costs supply current that the block
does not have to spare (Section 12.4), and the second is a change to the
units, not to the bias, so neither is made here.

The sign-off draws its samples at tt and 27 C only. The same 40 samples at
the nine temperatures of Section 9.2 (the mismatch rows of ``signoff sim
signoff/vga.toml bias_ptat --corner tt --at temp=-40,-25,-10,5,20,35,50,65,85``
at commit 4f74809) give tail spreads of
1.93 to 2.22 % at 85 C and 3.03 to 3.56 % at -40 C, where every tail misses
3 %, because delta-VBE shrinks and the devices' gm/ID rises as they cool.
VBL's sigma runs from 7.45 mV at -40 C to 8.15 mV at 85 C, and one sample
reaches 1.2811 V at 85 C, past 1.28 V. No row holds the spread at other
temperatures, so these misses gate nothing.

Over the same samples on the extracted cells the FGU's tail margin stays at
122.9 mV or more and its input margin at 240.6 mV or more, against 100 and
50 mV (rows fgu_tail_margin_mc and fgu_input_margin_mc). The ac bench's
window top spreads from 1.58 to 1.61 V over its 40 samples (Section 11.5).

The redrawn core's VBL lies up to 5 mV above the first core's at the hot
corners, which raises the window by about as much. With ``signoff sim
signoff/crossings.toml ac`` at the five crossings on commit 4f74809, the
window's top reaches 1.66 V at ff_highrc_hot, past the 1.65 V row, and the
slope 104.52 dB/V at ff_highrc_cold. CI does not run these crossings, so
neither gates it, and at the six corners of CI the top reaches 1.65 V at
ff_hot.

12.4 Area and Supply Current
----------------------------

From the bottom up, the bias cell stacks the output mirror in four rows with
the VBL PNP beside it, the NX mirror, the row of nfet pulls and diodes, the
amplifier's tail beside its loads, the core mirror beside the capacitor, the
pair beside R1, the PNP array and R2, and the row of pfet pulls and feeds.
Each matched group is a `Mirror` or the `DiffPair` in its own ring, with
dummies at both ends. The cell takes 13,118 um2 as drawn at commit 4f74809,
against 2,322 um2 for the first core (signoff's bias.area_um2) and a share of 4,500 um2 for the bias, the VB replica,
the sequencer and their wiring (architecture section 4.4). The five core
units, the 40-unit output mirror in four rows, the capacitor and the seven
1.41 um segments of R2 take most of it. The band of vga widens with it, and
the block's bounding box grows from 28,824 to 54,590 um2, which moves the
stretch row of 20,000 um2 further out of reach.

The table below gives the block's supply current at VCTRL = 1.4 V at the six
corners of CI, each from one operating point of the extracted vga with the
ac bench's nodeset and no stepped solve. Both columns are runs outside the
repository on the netlists that ``signoff sim signoff/vga.toml ac`` wrote,
with the first core at commit 68bd60e and the redrawn core at 4f74809.

============  ===========  ============
Corner        First core   Redrawn core
              (mA)         (mA)
============  ===========  ============
tt            1.788        2.103
ss_cold       1.296        1.488
ss_hot        1.836        2.111
ff_cold       1.622        1.968
ff_hot        2.317        2.764
ss_lowrc_hot  2.335        2.640
============  ===========  ============

The redrawn core adds 0.19 to 0.45 mA. Over the ac bench's 40 samples at tt
the supply current runs from 2.030 to 2.175 mA with a sigma of 1.45 % of
its mean. Three sigma of that spread added to the worst corner, ff_hot,
gives 2.764 x (1 + 3 x 0.0145) = 2.88 mA against the 3 mA row. The row
itself is measured by the power bench, which is not yet built
(planned:bench_power).

13 The Enable Path
==================

13.1 Bias Cut and Clear
-----------------------

The first sequencer cut the bias as soon as the delay node D fell below its
first inverter's threshold, about VDD/2. A 20 ns EN-low pulse stopped every
tail for about 10 ns and left about 60 % of Tpc for the restart (design
review 5.2). A gate with its threshold near VSS cannot read D either, because
the restart leaves 90 % of Tpc only if D is below about 0.12 V when EN rises,
under any MOS threshold.

The sequencer therefore clears D itself. The NAND of ENB and DB is now ONR.
Its inverse ONBR drives a 2/0.15 um nfet that pulls D to VSS within a few
nanoseconds, and reaches the bias only through a 20 um res_high_po segment
into a 10/10 um nfet gate and a slow inverter, which give ON and then ONB.
Every pulse that cuts the bias has therefore cleared D first and restarts
with a whole Tpc. A shorter pulse leaves the bias running and D partly
discharged, so PC holds for part of Tpc while the bias stays live. The RC
delays ON's rise after EN by the same few nanoseconds, which the start-up
absorbs.

The sequencer_pulse bench now adds pulses of 14 and 18 ns, the widths that
just reach the cut on the extracted cells at ff_hot (13 ns leaves the tail
at 99.6 %, 14 ns takes it to 79.7 %) and at ss_cold (17 ns leaves it at
99.2 %, 18 ns cuts it), found by a scan of 13 to 19 ns outside the
repository. Its row seq_cut_kept holds the least Tpc after a pulse that cut
the bias, over a full Tpc, at 0.9 or more.

13.2 VB Boost
-------------

VB charges the four FGU-side coupling capacitors through the precharge
switches, 4.6 pF at ss_cold, from a replica OTA whose output mirrors carry
about 11 uA. On the schematic of the first block VB reached 1 % of its end
value 0.74 us after EN at tt and 1.24 us at ss_cold (design review 4.3 and
5.1). Boosting the OTA's tail current moved its systematic offset, and VB
then stepped by several millivolts when the boost stopped at PC's fall.
The boost therefore adds seven units to both output mirrors (8/1 um pfets on
PM, 2/1 um nfets on NB), so source and sink grow together and VB's operating
point does not move. Each side runs through two switches in series: pfets on
PCB and ONB for the source, nfets on PC and ON for the sink. The boost runs
only while PC is high and the bias is live, so it never meets VB's pull-down
in power-down. Three more 10/10 um nfet gates on VB keep the step of the
switches' release within 1 % of VB when the replica drives nothing but its
own capacitors, as in the bias_ptat and sequencer benches.

13.3 Results
------------

The vga_enable bench runs the extracted block from a power-up with every
node at 0 V (``uic``), so it solves no operating point, and raises EN at
0.2 us with the inputs at 0.9 V, VCTRL at 1.3 V and 200 fF on each output.
It reads only nets labelled in the top cell. The table below gives its
figures at the 11 corners from ``signoff sim signoff/crossings.toml
vga_enable --samples 0`` on the layout of commit 51c7a4e. VB's start-up is
the time from EN's rise after which VB stays within 5 mV of its end value up
to PC's fall, and the release errors are the largest over the four nodes of
each kind 50 ns after PC falls, against VB's end value and VCTRL. The rows
are tpc_over_vb_start (1.1 or more), fgu_release (5 mV or less) and
vgu_release (2.5 mV or less).

==============  =====  ========  ========  ===========  ===========
Corner          Tpc    VB start  Tpc over  FGU release  VGU release
                (us)   (us)      VB start  (mV)         (mV)
==============  =====  ========  ========  ===========  ===========
tt              0.760  0.411     1.85      3.92         3.73
ss_cold         0.799  0.596     1.34      1.92         3.51
ss_hot          0.904  0.446     2.03      5.09         3.45
ff_cold         0.623  0.380     1.64      2.47         3.49
ff_hot          0.701  0.338     2.08      5.30         3.34
ss_lowrc_hot    0.681  0.374     1.82      6.70         2.95
ss_lowrc_cold   0.603  0.458     1.32      3.10         3.13
ff_highrc_cold  0.827  0.487     1.70      1.97         4.11
ff_highrc_hot   0.933  0.410     2.28      4.16         3.91
sf              0.682  0.430     1.59      3.05         3.66
fs              0.840  0.396     2.12      4.87         3.69
==============  =====  ========  ========  ===========  ===========

VB now reaches the couplings 1.32 times Tpc ahead of release or more, where
the first block released it 0.5 us early at ss_cold. The release errors miss
their rows. On the schematic the same bench gives 0.59 to 2.02 mV on the
FGU nodes and 0.21 to 0.57 mV on the VGU nodes at the six corners of CI
(``--schematic`` at commit 20cb24f). The extracted coupling cell runs PC
nearer its n node and PCB nearer its p node (0.52 against 0.09 fF and 0.14
against 0.65 fF of wiring), so PC's fall and PCB's rise push the two sides
apart by about 1.1 mV. The FGU amplifies that difference, and its output
carries it through the next coupling onto the VGU nodes, which open at the
same moment, as 3 to 4 mV of differential error that decays with Rb Cc.
At the hot corners VB's own step as the boost stops adds to the FGU nodes.
Both rows stand in ``signoff/pending`` until the coupling cell balances its
PC and PCB wiring.

Every run took 8 to 14 s with eight runs side by side, against the 90 s of
architecture section 9. With the boost and the clear drawn, bias_pd gives
0.108 uA at ff_hot and 0.004 uA or less at the other corners of CI. The
sequencer takes 2,585 um2 and the replica 3,646 um2 (2,133 and 1,790 um2
before), and the block's box 63,382 um2, all as signoff measured them at
commit 51c7a4e.
