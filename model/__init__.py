"""coolant-dq model package: the behavioural lane model and the measurements on ngspice output.

measure  load_wrdata, find_t0, eye, slew, duty, impedance, energy (MeasureError on every refusal)
"""
