Core noise bench behind the retrim
==================================

The ``core_noise`` bench copies the amplifier's Lg, Ls and Ld and the bias blocks' feed
devices, so that the core can be judged alone. When Lg and Ls were retrimmed on the extracted
core (6.5 to 7 nH and 0.8 to 0.9 nH, with RDEG following Ls), the bench kept the old values, and
its sign-off figures described a core input that the amplifier no longer has (1.61 dB at tt
extracted, against 1.66 dB with the amplifier's values).

Fix: the bench takes the amplifier's values, and tests/test_bench_copies.py, run by
``make test``, compares the bench's inductors with spice/naikor.spice and its feed devices with
the bias schematics, so that the next retrim fails the tests until the bench follows.
