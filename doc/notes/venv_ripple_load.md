# venv ripple changed with the switched load

The envelope bench showed channel 1's comparator input 26 to 60 mV from vref on a steady carrier, about one envelope step, while channels 2 and 3 were within 4 mV. The follower's output resistance is about 23 kohm, so the 27.12 MHz ripple on venv depends on the load in each slot. A sampling Cs hangs on venv through S_c to vref, about 206 fF, and a differentiating Cs only through the comparator input, about 14 fF. With three channels in four slots, slot 2 carried one sampling Cs, slot 3 one differentiating Cs, and the other slots one of each. Channel 1 samples in slot 0 and differentiates in slot 3, so its two samples saw different ripple and the difference did not cancel.

A fourth sc_diff without comparator now sits in the core. It samples in slot 3 and differentiates in slot 2, switched by the phases of channels 1 and 3, so every slot carries one sampling and one differentiating Cs. A follower of about 40 uA or a fixed 0.5 pF on venv were the other choices; the first breaks the power budget and the second adds a 16 ns pole to the step.

With the fourth differentiator, the envelope bench of that time (stand-in sc_diff cells and switch drivers, since replaced by the real phase_gen and core) at tt and 2.0 V gave a largest idle input of 4.7 mV on the three channels and 51 mV of ripple, against 29.6 mV and 83 mV before.
