# Operating points lost in sampled DC benches

In the CI run of 22f0249, mismatch sample 2 at tt gave no figure in two benches that step the whole circuit through DC operating points. The trim bench failed at codes 0, 63 and -63 and the drift bench in its code search, each with "Transient op failed, timestep too small" and trouble at node vcm, after dynamic gmin stepping, true gmin stepping and source stepping had all failed. The row trim_carry was therefore not measured, and the fault aimed at it could catch nothing. The same sample, rerun alone (`signoff sim signoff/bertrim.toml trim --corner tt --samples 2 -j 2`), failed the same way and took more than 3 minutes.

ngspice first tries direct Newton iteration. In that sample it diverged on the comparator's latches and the open-loop nodes, and the homotopy steps that followed started from its last iterate and failed too. A nodeset on the comparator's SR latch did not help. With `.option noopiter` every operating point starts with gmin stepping, as the handover bench already did, and both benches then converged in every sample (trim at tt with two samples in 17 s, drift at tt with two samples in 13 s). The CI run of 15aec7f measured trim_carry in all 24 samples and drift in all 8.

Every figure in this note comes from the whole circuit with the extracted core.
