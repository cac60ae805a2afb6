# Best codes against the codes that the logic trains

The model's best codes (Lane model, Best codes) were compared with the codes that the logic bench trains on the committed parameter files (Training logic, Results), at the trained spacing code and a swing of 40 steps, the start value of `dlev` there. The figures come from the model, with `build/model/mekar_eval model/params/CORNER_16db.txt --best 40 --spacing S` and the evaluator on both code sets, on commit 52d6e53.

| Corner, spacing | Trained pre, main, post, h1 | Best | Inner eye, trained and best | Margin, trained and best |
|---|---|---|---|---|
| typical, 5 | -6, 34, -8, 9 | -5, 35, -12, 4 | 135.4, 141.5 mV | 0.472, 0.484 UI |
| slow, 1 | -6, 37, -11, 6 | -5, 38, -14, 4 | 130.3, 133.7 mV | 0.468, 0.449 UI |
| fast, 4 | -6, 38, -12, 5 | -6, 37, -13, 3 | 156.4, 152.0 mV | 0.506, 0.516 UI |

At typical c+1 lies four steps and h1 five steps from the best codes, and at slow c+1 lies three steps away, so a check of two steps on every code would fail there with the present loops. Sign-sign LMS drives c+1 and h1 until the error is uncorrelated with d(k-2) and d(k-1), while the search takes the largest inner eye, and the two part along a line where a larger |c+1| and a smaller h1 cancel the first post-cursor together. At fast the trained main cursor is 90.2 mV against the 85.7 mV that 40 steps make, because the present logic holds `dlev` and not the main cursor, and that moves the comparison as well.

At the swing that the linear range allows (74 steps, `doc/runs/ffe_linear_range.txt`) the best main code is 63 at all three corners, with main cursors of 145.8, 128.8 and 144.2 mV against targets of 150.9, 143.2 and 158.5 mV. On these parameter files the FFE cannot reach that level through the 16 dB channel, so the gain loop would hold c0 at 63.
