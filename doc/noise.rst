Noise budget
============

The random jitter of the locked output is an estimate. ngspice devices are silent in
transient, so ``noise/budget.py`` takes the line's impulse sensitivity from 20 charge
kicks of 0.2 fC into the first stage output in one transient, and the noise sources
from ``.noise`` at their bias points. The locked loop is then run in time, one sample a
line period over 16384 reference periods. Each cycle starts at the reference edge and
the pump changes the period by g/N of the replaced edge's error, so frequency noise is
high-pass filtered near g f_ref / 2 pi. The jitter is integrated from 10 kHz to
12.5 MHz.

.. list-table:: Sources
   :header-rows: 1

   * - Source
     - Run
   * - ring
     - stage noise current at the trip point with the mux node held, times the
       impulse sensitivity (white and flicker), four stages
   * - ldo, bias
     - ``.noise`` at VREG split by the bias block's devices, times the period's
       sensitivity to VREG from two line runs at VREG ± 20 mV
   * - cp
     - pump noise current with up and down on, over the reset overlap each cycle
   * - ref, out
     - thermal noise of the last stage of the reference and output buffers over an
       80 ps edge (the crystal itself is not included)

.. list-table:: Estimate at tt, N = 31, band 5 (``make noise-plot``)
   :header-rows: 1

   * - Source
     - Jitter (ps rms)
   * - ring, ldo, cp, bias, ref, out
     - 2.99, 3.34, 0.32, 0.37, 0.09, 0.007
   * - total
     - 4.53

The table and ``plots/noise_tt.png`` were made with 24 kicks, before the budget
took 20, and have not been made again. The ``model`` bench of the CI run of
commit 4a8c35b, with 20 kicks, gives 3.90, 6.79 and 3.22 ps at tt, ss and ff
(noise budget on the schematic blocks, the loop's own band at each corner).
