* ----------------------------------------------------------------------------
* rf_source.spice
* 50 ohm 900 MHz source with lumped L-match
* ----------------------------------------------------------------------------

.subckt rf_source RF VSS params: p_dbm=-13

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------

* Open-circuit amplitude sqrt(8 * 50 * P) gives P available into 50 ohm.
vsource open  VSS sin(0 {sqrt(8 * 50 * 1e-3 * pwr(10, p_dbm / 10))} 900meg)
rsource open  input 50

* ----------------------------------------------------------------------------
* L-match
* ----------------------------------------------------------------------------

* The match was fitted once on the extracted multiplier at tt and -13 dBm,
* into 240 kohm and 20 pF, and is held fixed at every corner and power. Over
* the last 100 ns of a harvest run, the core drew its real power like
* 7.5 kohm and its reactive current like 105 fF at its rms input voltage
* (parallel equivalent, input sampled through a 0 V source). A grid search over
* L and C for the most power into that load, with the inductor's series
* resistance omega L / 30 included, gave the values below; the fit was
* repeated on the run with those values until L and C moved by under 1%.
* model/match.py (make match) repeats the fit from these values.
lmatch  input coil   107.3n
rcoil   coil  RF     20.2
cmatch  RF    VSS    0.182p

.ends rf_source
