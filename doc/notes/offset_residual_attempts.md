# Residual offset: three attempts

The specification's limit is 6 mV for mean and 3 sigma of the residual offset after trim. The offset bench runs the logic's search on one channel behind env_det and then finds the differentiated step that flips the decision. Three designs were run at tt.

| Attempt | Design | Residual at tt | Run |
|---|---|---|---|
| 1 | draft comparator (input pair 8/0.75), dummy Cs to ground, S_c held closed in calibration | +165 mV, search stuck at code 0 | offset bench, no mismatch |
| 2 | dummy Cs with a floating outer plate, strobe with floating plates, hold opens only S_b | -2.5 to +1.2 mV over 4 mismatch samples (3 sigma -6.5 mV), but read against the hold's input; in reception the floating inputs drifted by about 30 mV with the comparator's tail, so the trim did not hold in reception | offset bench, 4 samples |
| 3 | as 2, with the comparator's tail held at vdd in reset and an input pair of 2/0.5 | -8.0 mV, raw -10.3 mV, LSB 2.65 mV | offset bench, no mismatch |

Attempt 3 is the design as it stands. With the drift gone, the whole circuit decodes the PRBS bench without error, but the calibration still sees about 8 mV less than reception does. The likely cause is the different venv loading while every S_b is held open, which changes the ripple at the sampling edges. The row stays open with attempt 3's figure until the hold keeps the venv load of reception.
