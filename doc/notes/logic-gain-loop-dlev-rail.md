# Gain loop: c0 stays at full code while dlev sits on its rail

The logic bench's `swing_high` case writes `swing` to 127 and expects a lock with the main tap at 63 and dlev below 127, or status 15. With the amplifiers in front of the slicers the main cursor at full code is larger than the 8-bit threshold word can hold, and the first run on the fitted parameters ended in lock with c0 at 63 and dlev at 127. dlev had reached its rail with its vote still rising, and c0 compared dlev with `swing`, found them equal and held, so the main cursor stayed beyond every threshold the error slicer could set.

The gain loop now steps c0 down while dlev sits at 127 and still votes to rise, whatever `swing` asks (`rtl/lms.sv`, `move_main`). On commit a5c0a3d the case ends in status 15 with the main tap at 49, which the case accepts. The reset of `swing` is now set by the threshold word's range, 127 steps less room for h1 and a trim, so a bring-up from reset does not reach the rail.
