# Logic fault: the planted patch no longer applied

The planted LMS fault (`tests/faults/logic_lms_sign.patch`) flips the sign of the c-1 loop's product where the votes are added to `sum_m1`. Pipelining the LMS for the flow moved the votes into registers of their own (`vote_m1` and the rest), added to the sums one word later, so the patch's context was gone and `patch --dry-run` failed on its one hunk. The sign-off's faults check would have failed on the patch rather than on the logic bench. The patch now flips the same product where `vote_m1` is set. Applied to a copy, it fails 7 of the 8 logic bench cases (`make logic-bench`), only `cal_fail` passing, as before.
