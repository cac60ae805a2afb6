# Logic bench: a conditional text printed as a run of blanks

The `mismatch` case's line for a failing seed printed 32 blanks where an empty text was meant. Under Verilator a conditional whose two sides are string literals of different lengths is taken as a packed vector padded to the longer one, so the empty side became blanks. Both sides are now cast to `string`, as the other cases of the bench do.
