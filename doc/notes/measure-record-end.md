# Measurements: the last time point of a run

An energy window that ended at the stop time of a 5 us transient failed as outside the record, because ngspice wrote the last time point as 4.9999999999999996e-06. Every time checked against a record (sampling times, the energy window, `t_after`, the span of the bits in `eye_centre`) may now lie outside it by a part in 1e9 of the record's span and is clipped to the record.
