Element 11 against its dc current
=================================

The elem8 bench takes an element's dc current from the vddh current at the end of its arm,
with node o on vddh, against the arm of a pedestal. For element 11 the measured current reads
up to 11.4 nA below that figure (``err11_na`` in ``make signoff``), most at ff_hot with vddh at
3.6 V, while element 7 agrees within 1.0 nA. The cascode's drain-to-bulk current grows steeply
with the drain voltage and with the channel current, and at o = vddh it adds to the vddh
current without passing through X. The arm figure therefore reads high for the largest
element, and the case is printed and not judged.
