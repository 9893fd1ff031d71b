# Noise at 10 kHz

The noise bench reads the input noise at gain 10 at 10 kHz as well as at
1 MHz, at codes 0, +63 and -63, and noise_10k judges the worst of the three
against 25 nV/rtHz. The figures below come from `signoff sim
signoff/bertrim.toml noise --corner CORNER` (extracted core), in nV/rtHz at
the IN pin with the source noiseless.

| Corner | 10 kHz, code 0 | 10 kHz, code +63 | 10 kHz, code -63 | 1 MHz, worst | Run time |
|---|---|---|---|---|---|
| tt | 54.28 | 57.82 | 57.80 | 12.69 | 116.0 s |
| ss_cold | 47.59 | 51.74 | 51.73 | 11.65 | 228.1 s |
| ff_hot | 61.48 | 64.14 | 64.10 | 14.00 | 112.9 s |

Every figure at 1 MHz is the one the bench printed before, at every gain. At
tt the bench took 144.6 s before the change and 116.0 s after it, on a
machine shared with other runs both times.

## Cause

The flicker noise of the NMOS mirror load (XM3 and XM4, 8/1 um) sets the
figure at 10 kHz (design review DR15). Full code adds about 3.5 nV/rtHz
through the DAC units, which feed the same node. DR15 gives 59.7 nV/rtHz at
code 0 at tt. That figure is referred to the source EMF, and the bench refers
to the IN pin, which sits behind the 200 ohm source and the 2 kohm input unit
(54.28 times 2.2/2 is 59.7).

## Fix

The load now keeps its 8 um width at L = 6 um (architecture, section 12.2),
which cuts its flicker noise, a function of I/L^2 at a fixed current, by 36
in power. XM6 follows at the load's Vgs. A trial at L = 4 um left 27.5 nV/rtHz
at ff_hot on the schematic, and the pair's own flicker noise then makes up
most of the figure. In the CI run of a3e4664 (extracted core) the bench
reads the figures below, in nV/rtHz at the IN pin.

| Corner | 10 kHz, code 0 | 10 kHz, code +63 | 10 kHz, code -63 | 1 MHz, worst |
|---|---|---|---|---|
| tt | 19.67 | 20.60 | 20.61 | 10.93 |
| ss_cold | 17.40 | 18.64 | 18.65 | 10.12 |
| ff_hot | 22.91 | 23.58 | 23.58 | 12.06 |

noise_10k is met at every corner, with 1.4 nV/rtHz to spare at ff_hot.

## Sweep of the bench

At gain 10 the bench sweeps `dec 1 10k 1e6` (10 kHz, 100 kHz and 1 MHz) in
both the small-signal and the noise run, and reads the first and last points.
A first version swept `lin 2 10k 1e6`, which ngspice 45 runs as a single
point at 10 kHz in an ac analysis (though as two points in a noise analysis),
so the bench failed on indexing the gain. A noise sweep of more than one point
also adds a plot of integrated noise after the spectra, so the bench returns
to the spectra with `setplot previous`. KLU is not selected, because it breaks
.noise.
