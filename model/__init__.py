"""Error-and-noise model of the track-and-hold, its fit from the model bench, and long spectra."""
