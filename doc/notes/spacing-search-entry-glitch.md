# Spacing search: the trim jumped for one word at the search's start

A word-by-word trace of `make logic-train` showed the spacing code at 0 for one word when the sequencer entered the search, between the host's code during calibration and the host's code again for the first training. The search module drove its best code, still 0 from reset, until its start strobe arrived a word later. The model takes the code at once, so no case failed, but the delay sections' trim would have switched twice for 4 ns.

The module now drives the host's code until it has ranked a code. The logic bench asserts that no spacing code lasts a single word, and on the RTL before the fix that assertion fired at the search's start in `bring_up_slow`.
