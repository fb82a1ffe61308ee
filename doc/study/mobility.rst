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
sky130 nfet_01v8 at the VGU length of 0.15 um and at 0.5 um for the VGU sizing.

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
``make study`` at commit COMMIT. The errors are those of the model current
against the simulated current over the fitted points.

====================  ============  ============
Figure                L = 0.15 um   L = 0.5 um
====================  ============  ============
VTH (V)               0.770         0.642
K (mA/V²)             1.478         0.371
Points                437           550
**Eq. (14)**
Theta (1/V)           1.49          0.37
Alpha                 1.04          0.90
RMS error             28.0 %        24.9 %
Worst error           48.1 %        46.8 %
**With -VDS²/2**
Theta (1/V)           1.28          0.34
Alpha                 1.49          1.32
RMS error             10.0 %        6.1 %
Worst error           20.0 %        12.1 %
====================  ============  ============

The form with the :math:`-V_{DS}^2/2` term fits better at both lengths. As
printed, eq. (14) rises linearly in VDS up to the edge of the triode region,
while the simulated current flattens there. The printed fit is therefore low
at the smallest VDS and high near VDS = VGS - VTH, by up to 48 %. The error
left with the extra term has the same pattern and grows with the overdrive.

Theta at 0.15 um is 2.4 to 2.8 times the paper's value and theta at 0.5 um is
below it. Alpha exceeds 0.75 in every case. The paper's values are a
comparison only, because its process differs and it does not give the bias
range of its fit. The fitted values depend on the fitted region, so the VGU
sizing must use them only inside the region of Section 2.1.
