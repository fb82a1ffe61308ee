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

The table below gives the figures of ``make study`` at commit COMMIT for the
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
