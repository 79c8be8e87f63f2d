Noise current of the long records too small
===========================================

The first long records on the model drove the seeded noise record into ``iin`` from an XSPICE ``filesource`` with
a current output (``%i``). Its current came out some hundred thousand times smaller than the file and smoothed, so the
records showed an output noise of 0.5 to 0.9 mV rms where the model's own ``.noise`` gives more, and sensitivities
of 8 to 16 uA that were too good. A 20 ns run of the same source into 1 kOhm showed the gap.

The source now drives a voltage (``%v``) that a 1 S transconductance turns into the current at ``iin``; the same
20 ns run then follows the file to 4e-14 A. A 1.2 us noise-only run at ff_hot gives an output density within 6% of
the model's ``.noise`` from 50 MHz to 5 GHz.

The next records showed 2.1 to 3.0 mV rms at the output, twice the 0.94 mV that the model's ``.noise`` gives from
150 kHz to 20 GHz at ff_hot. The excess lay below 50 MHz. The operating point took the noise record's first sample
(about 10 uA) as DC light, and the cancellation loop then released it with its time constant of about 0.6 us over
the record. The noise record is now faded in over its first nanosecond, and the same 1.2 us run at ff_hot gives
0.94 mV rms. ``doc/runs/long_records.txt`` was made again after both fixes.

While the noise was still too large, the sensitivity sweep of 6 to 48 uA did not reach Q = 7.03 at ss_hot and the
record stopped with an error. The sweep now runs from 8 to 100 uA. The sensitivity's Q had also been taken on 21
sampling phases against the bathtub's 41, and both now use the same 41.
