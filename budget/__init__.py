"""pinclock's oscillator noise budget, an estimate: the phase noise of the LC oscillator from the
impulse sensitivity function (ISF) of each noise node and the device spectra at the cycle's bias
points (Hajimiri and Lee's time-variant model), with flicker up-converted through the ISF's mean and
through the Groszkowski shift (Bonfanti, Pepe, Samori, Lacaita, "Flicker Noise Up-Conversion due to
Harmonic Distortion in Van der Pol CMOS Oscillators", sections III and V), and the slow modulating
sources (the varactor's gate network, the supply) through their tuning gains.

    isf.py          phase steps of charge kicks against a reference run -> the ISF of a node
    phase_noise.py  the equations: L(df) per source, the flicker corner, the Groszkowski shift
    spectra.py      the spectrum file that the noise bench writes and the loop's jitter reads

Every number it gives is an estimate of the budget, not a measurement of a part."""
