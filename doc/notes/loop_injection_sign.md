# Sign of the current-injection ratio in the loop measurement

The loop bench combines a voltage and a current injection at the divider's top (Middlebrook's double injection).
The first version took Ti as minus the current returning to VOUT over the current entering the divider. On the
regulator this went unnoticed, because the divider's input impedance is far above that of VOUT near crossover, so the
voltage ratio alone already gives the loop gain. The known-answer case tests/cases/loop_known.sp loads the
injection point with 10 kohm against 1 kohm and read 57.3 degrees where the analytic loop gives 55.8.

With Ti = i(VINJ) / (1 - i(VINJ)), the current into the VOUT side over the current into the divider, the combined
formula is exact for that case (test_measures.py, both capacitor values within 0.5 degree).
