Design failures
===============

Each entry is a failure met while building ISLAPS, with its cause and the fix.

Benches
-------

wrs2p wrote no file
  The first stage bench stopped with "No Rbase vector given". ngspice's
  ``wrs2p`` needs the reference impedance as a vector. Every S-parameter bench
  now has ``.csparam Rbase=50``.

Line sections undefined
  The line model computed its section count with ``round``, which ngspice's
  parameter expressions lack, so every parameter after it was undefined. It now
  uses ``floor(length/50+0.5)``.

Negative static power
  The first power run read -81 nW for one word. The supply current rang from
  sample to sample with the trapezoidal integrator, at plus and minus 4 uA,
  long after the gates had settled. The power bench now integrates with
  ``method=gear``, and the least word then read 2.5 nW.
