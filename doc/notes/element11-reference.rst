Element 11 against its dc current
=================================

The first elem8 bench took an element's dc current from the vddh current at the end of its
arm, with node o on vddh, against the arm of a pedestal. For element 11 the measured current
read up to 11.4 nA below that figure, most at ff_hot with vddh at 3.6 V, while element 7 agreed
within 1.0 nA. The cascode's drain-to-bulk current grows steeply with the drain voltage and
with the channel current, and at o = vddh it added to the vddh current without passing
through X.

The bench now holds the logic in reset for its first 61 us and drives the selects, s_elec and
s_dump itself, so that the bleed alone and elements 7 to 11 each sink into out at 1.65 V for
10 us. The dc current of an element is its slot's current less the bleed's, averaged over the
last 3 us of the slot. ``err11_na`` is printed and not judged.
