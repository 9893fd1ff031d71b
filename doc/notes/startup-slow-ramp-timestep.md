# Slow-ramp start-up run stopped with the extracted core

Once the core was simulated from its extracted layout, `signoff sim signoff/bertrim.toml startup --corner tt` gave no figure. The 100 us ramp stopped at 34 us, with the supply near 1.1 V, on "Timestep too small" at node vcm, and the bench ended with its own error (100 us ramp stopped at 3.40125E-05 s). The same bench had run at every corner with the core's schematic.

The slow ramp let the time step grow to 200 ns. Near the point where the input pair and the first stage turn on, the extracted core's wiring capacitances at the high-impedance nodes leave ngspice unable to recover from a step that large. The step is now held to 50 ns on the slow ramp. The run then completed at tt, ss_cold and ff_hot (delay_us 1.25, 1.63 and 0.96 us, slow_delay_us zero at all three) in 13 to 23 s each, and at 100 ns it also completed.

Every figure in this note comes from the whole circuit with the extracted core.
