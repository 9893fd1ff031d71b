# Comparator decision held by its own SR latch

The first comparator drove a NAND SR latch straight from the StrongARM outputs XA and XB. In a block-level testbench of the comparator schematic (a design deck, not committed) with inputs of +5, -5, +2 and -2 mV against VCM (500 ohm) at tt, every small-step decision came out low, and at ss_cold every one came out high, so the output simply kept the state that the operating point had left in the latch.

The NAND gate holding Q low has both series NMOS on, so its input on XA sees the full channel capacitance, while the matching input on XB sits on a device that is barely on. XA therefore fell more slowly than XB and the latch favoured the decision it already held.

Two identical inverters now buffer XA and XB, and a NOR latch takes their outputs, which are both low at every reset. With that change, and with the input filters described in the note on kickback, the same testbench decides all four small steps correctly at tt, ss_cold and ff_hot. A threshold search preceded by a +100 mV or a -100 mV decision gives the same threshold within 10 uV at every corner.
