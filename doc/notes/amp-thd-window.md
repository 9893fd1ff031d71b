# THD bench reading low

The first version of the thd bench printed -52.4 dBc at tt (`signoff sim signoff/bertrim.toml thd --corner tt --samples 0`, schematic). It took its Fourier sums over the whole linearized window, which holds one point more than the eight periods, and it left the 1.65 V output level in the signal. That single point adds about 0.2 mV of the output level to every harmonic sum, as much as a harmonic at -60 dBc.

The bench now drops the closing point and removes the mean before the sums. On a known test signal (1 percent second and 0.1 percent third harmonic) the method returns -39.957 dBc against -39.957 dBc expected, and the amplifier reads -60.9 dBc with the circuit of that time.
