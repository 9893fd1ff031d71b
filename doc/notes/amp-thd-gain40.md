# Distortion at gain 40 and 2 MHz

The thd_x40 row asks for -60 dBc at 1 Vpp at OUT at gain 40 and 2 MHz (tt).
The built gain mode gave -52.8 dBc there on the extracted core, and the
switched Miller capacitor was expected to gain about 12 dB through the loop
gain that it adds at 2 MHz. It did not.

## Runs

Every figure below comes from a copy of the thd deck at gain 40 and 2 MHz on
the schematic at tt (0.5 ns steps, 2.5 us to settle, four periods analysed),
with one change to cells/opamp.spice or the fixture at a time. The same
deck gives -50.1 dBc for the built gain mode on the schematic and -52.8 dBc
on its extracted core.

| Circuit | THD (dBc) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|
| built gain mode, whole Cc | -50.1 | -50.2 | -67.3 |
| load 8/6, XM6 16/1, XM7 270/1, Cc/3 at gain 40, hold through 1 um switches | -46.7 | -46.9 | -63.3 |
| as above, Cc/4 at gain 40 | -47.8 | -48.0 | -63.1 |
| as above, hold through 0.3/40 um switches | -47.4 | -47.7 | -62.8 |
| hold 0.3/40, XM7 135/1 and XM6 8/1 (300 uA) | -45.0 | -45.4 | -57.8 |
| hold 0.3/40, XM7 405/1 and XM6 24/1 (900 uA) | -45.9 | -46.0 | -64.7 |
| hold 0.3/40, comparator input off OA | -48.3 | -48.6 | -62.3 |
| hold 0.3/40, no tap switches at taps 5, 10 and 20 | -47.8 | -48.0 | -64.1 |
| hold 0.3/40, XM7 an ideal current source | -51.5 | -52.2 | -62.0 |
| hold 0.3/40, 10 pF from PBIAS to VDD | -54.2 | -55.5 | -62.0 |
| hold 0.3/40, 4 pF from PBIAS to VDD | -52.4 | -53.2 | -62.1 |
| hold 0.3/40, 2 pF from PBIAS to VDD | -50.3 | -50.7 | -62.3 |
| hold 0.3/40, XM7 cascoded by a 270/0.5 um PMOS on PCAS | -51.4 | -52.1 | -62.4 |
| cascode and 10 pF from PBIAS to VDD | -52.1 | -52.8 | -62.3 |

At 200 kHz the same circuit (hold 0.3/40) gave -73.0 dBc, so the harmonic
grows about 26 dB per decade and is not the loop's lack of gain alone.

## Cause

The second harmonic sits at the op-amp's input (28 uV at INN for 6 mV of
fundamental), so the loop passes it to OUT at the noise gain. Two paths put it
there. The second stage's own error at TRIMA reaches the input as
e2 w (C1 + Cc) / gm1, which a smaller Cc cuts only while Cc is large against
TRIMA's capacitance C1 (about 0.5 pF), so Cc/3 bought little. And OUT drives
PBIAS through XM7's gate-drain capacitance, which moves the tail current at the
signal frequency, and the tail current times the input signal is a second
harmonic. The PBIAS capacitors and the cascode each remove that path, as the
table shows.

## Fix and what is left

XM7 is cascoded by XM7C (405/0.5 um once the stage ran 900 uA). On PCAS the
cascode's gate coupled the search's output steps into the DAC units'
cascodes and moved PDAC by 0.89 mV at the hand-over (calibrate bench at tt),
so it has a bias of its own, PC7, with 1 pF to VDD, which took PDAC's error
back to 15 uV on the schematic. The open parts' hold switches are 0.3/20 um.
A capacitor on PBIAS large enough to go further (10 pF, about 6700 um2) is
out of proportion to the core, and it left HD3 at -62 dBc in any case.

The thd bench gives -51.72 dBc at gain 40 and 2 MHz in the CI run of a3e4664
(extracted core), with -63.37 dBc at gain 10 and -67.45 dBc at gain 5, both
at 1 MHz. thd_x40 stays in signoff/pending with that figure, after the three
attempts recorded here (switched Cc, cascoded output source, PBIAS
decoupling).
