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

* The match was designed once at tt and -13 dBm and is held fixed. The
* multiplier, driven by a 0.6 V sine into 240 kohm and 20 pF, showed
* 14.6 kohm in parallel with 68 fF at 900 MHz (fundamental fit over ten
* periods). A grid search over L and C for the most power into that load,
* with the inductor's series resistance omega L / 30 included, gave the
* values below.
lmatch  input coil   150n
rcoil   coil  RF     28.3
cmatch  RF    VSS    0.138p

.ends rf_source
