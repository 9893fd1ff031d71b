# Logic outputs before the first clock edge in co-simulation

In every run of the logic bench rst_n is low from time zero, yet the outputs of sar_cal through d_cosim stay low until the first rising clock edge at 50 ns. NORM rises at 53 ns (case plus_21p45 of `signoff sim signoff/bertrim.toml logic --out build/sim_logic`), so for the first 50 ns all three mode switches are open and the op-amp runs open loop.

The Verilator model of the logic starts with every register at zero, and it runs the reset branch of an always_ff block only on an event in its sensitivity list. A rst_n that is low from the start has no falling edge, so the main block first runs its reset branch at the first clock edge, where release_n is still low. The flip-flops of the built logic are held by the reset level, so the gap exists only in co-simulation. Icarus starts registers at X, and the reset test drives rst_n from X to 0 at time zero, which is a falling edge, so there the reset state is reached at once.

The logic bench therefore checks the reset state (normal mode, code zero, done low) from half the release delay, 0.5 us, up to the release. The calibrate bench reads its own offset at 2 us and releases rst_n at 2.5 us, so it does not depend on the first 50 ns either.

The taps share the gap now that mode_ctrl gates them with S_norm, so that every tap is off from the release to done (architecture, section 12.3). In the first run of the logic bench on the gated logic every tap was off, with its complement high, from 2 ns to 53 ns (case plus_31p95), while the tap check then started 10 ns after time zero. The tap check now starts at the same 0.5 us as the reset state. In the built logic the reset level holds S_norm set, so the taps follow GAIN from power-up.

Every figure in this note comes from the behavioural model with the co-simulated logic.
