# Best codes: two test cases that did not test what they were written for

The tie case of the best-code search first asked for a target of 25 steps of 2 mV on a main tap of 100 mV at full code, which lies exactly half way between codes 31 and 32. The search returned 32, because the two distances differ only in their last bits, so the case checked rounding and not the rule. The target is now 26 steps, which code 33 meets within a third of a step, and the tie the case checks is the one it was written for, between pre and post codes that reach no cursor.

The case where the post tap carries main cursor first expected c0 to rise above 42. A negative c+1 on a negative main cursor adds to the main tap's, so c0 falls instead, and the search, the brute force in Python and the hand calculation agree on 40 and 41 for the two orders of the pre and post sizes. The brute force itself first took the wrong axis of its code grid for c0 and returned c0 = -63; it is checked against the cases built by hand before it is used on the one that is not.
