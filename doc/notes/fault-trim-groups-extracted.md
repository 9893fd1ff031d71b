# Swapped-group fault no longer reaching the simulated circuit

The planted fault trim_groups_swapped swaps the steering controls of the 16-unit and 32-unit groups in cells/trimdac.spice. On the schematic it failed function_tt at tt (code 48, 4.59 mV, `signoff sim signoff/bertrim.toml calibrate --corner tt --samples 0` on a patched copy). In the CI run of 22f0249 it passed function_tt with 0.057 mV on code 32, the figure of the clean circuit to the last digit.

Once the core was drawn, signoff/bertrim.toml simulates the core from its extracted layout, and the trim DAC schematic is only the reference for LVS. The patch therefore changed nothing that the whole-circuit runs simulate. The second entry on the same patch, aimed at trim_carry, cannot catch it for the same reason.

Both entries stay in signoff/bertrim.toml and are listed in signoff/pending as misses. The same patch is an entry of signoff/core.toml, where lvs catches it. The same slip made in the layout script (tests/faults/switch_gates_swapped.patch, the gate labels of the two largest steering pairs swapped) is an entry of signoff/bertrim.toml with a rebuild of the layout, and trim_carry catches it with a carry step of about 30 LSB (`signoff sim signoff/bertrim.toml trim --corner tt --samples 0` on a patched copy, 29.99 LSB). All three results are those of the CI run of 15aec7f.

Note that a test offset of exactly 31.5 LSB leaves the swapped DAC's rounding decision on a residual of about a thousandth of an LSB, so function_tt could not catch the slip reliably even where it reached the simulation. The carry row does not depend on that decision.
