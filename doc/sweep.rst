.. ------------------------------------------------------------------
.. sweep.rst   Code sweep on the model, written by make sweep
.. ------------------------------------------------------------------

Discrat code sweep
==================

1. Sweep
--------

The code sweep converts every code of the transducer span with the real-number
model of the analog core and the conversion controller in Icarus. The model
takes its parameters from the model bench at each corner, which extracts them
from block runs of the leaves. Every figure on this page is from the model.

The transducer steps from 7.82 to 11.79 pF in 4096 equal steps, 4 to a
code, and each step is one whole conversion with the 100 MHz clock and START
given through the controller's synchroniser. The code is NX/NREF in LSBs of the
span, where 1 LSB is 1/1024 of the difference between the model's analog pulse-width
ratios at 7.82 and 11.79 pF at that corner. Code nonlinearity is the largest
departure of the code from its least-squares line over all steps. A missing code
is a whole code from 0 to 1023 that no step reaches.

2. Results
----------

The table below gives the figures of the last sweep at each corner, with the
model bench run that made the parameters.

+--------+-------------------------------------------------------+-------------+-------------------------+---------------+
| Corner | Parameters from                                       | Conversions | Code nonlinearity (LSB) | Missing codes |
+========+=======================================================+=============+=========================+===============+
| tt     | build/signoff/discrat/spec/model/tt, commit fb1fa4e   | 4097        | 0.458                   | 0             |
+--------+-------------------------------------------------------+-------------+-------------------------+---------------+
| slow   | build/signoff/discrat/spec/model/slow, commit fb1fa4e | 4097        | 0.330                   | 0             |
+--------+-------------------------------------------------------+-------------+-------------------------+---------------+
| fast   | build/signoff/discrat/spec/model/fast, commit fb1fa4e | 4097        | 0.647                   | 0             |
+--------+-------------------------------------------------------+-------------+-------------------------+---------------+
