Agreement of the model with the transistors
===========================================

The ``agree`` bench calibrates the whole circuit on transistors at one corner, writes the 16
codes of the levels row and reads each level current, and runs the real-number model on the
parameters of that corner's block simulations through the same sequence. ``agree.max_lsb`` is
the largest difference of the 16 level currents. The specification's limit is 0.2 LSB.

At every corner 12 to 15 of the 16 codes agree within 0.001 LSB, which shows that the element
currents, their dependence on X and the search are modelled to well under the limit. The other
codes differ by exactly the current of element 0 (0.21 to 0.25 LSB), because the two
calibrations stored weights 1 to 6 counts apart and the search then kept element 0 on one side
and not on the other. Element 11 reads 2 to 6 counts lower on the transistors than in the
model, which is the measurement gain error of the ``gain_err`` row (0.08 to 0.13 %), and the
rest of the differences are single counts of rounding. Element 0 is larger than the limit, so
the row holds only if both calibrations make the same decision at all 16 codes.

Attempts
--------

Each figure is from ``signoff sim signoff/elmis.toml agree --corner CORNER`` on the drawn
blocks' extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 16

   * - Change to the model's parameters
     - tt
     - ss_cold
     - ff_hot
   * - comparator delay and offset from the comparator's own deck on an ideal ramp
     - 0.296
     - not run
     - not run
   * - the drop of int when the reset opens taken into the reset step
     - 0.253
     - not run
     - not run
   * - the comparator's crossing measured on the real int node in the block deck, since vt
       sits 1.3 mV lower while the reset is open and the comparator's switching kicks int
     - 0.253
     - 0.208
     - 0.239

The row stays unmet in ``signoff/pending`` with these figures. The model takes dc element
currents, so it carries none of the transistors' measurement gain error. A transient of each
element's window in the block deck took 18 s, longer than a model sample may take, and did not
reproduce the weights of the whole circuit, so it was not kept. For the same reason the yield
figures of the model, which leave out a gain error of about 0.1 %, are optimistic.
