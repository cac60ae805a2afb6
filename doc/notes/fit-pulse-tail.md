# Fit: the channel's tail in the pulse window

With a 64 ns FFT period, a 36 UI window and the first bin's value in the DC bin, the fit failed its own check: the cursors cut added up to 5.9 % of the peak. Two causes met. The 16 dB channel's skin-effect tail still gives about 0.06 mV a cursor 40 UI after the peak, and the part of it beyond the period wrapped round as a floor of -0.04 mV under the whole pulse. The period is now 128 ns, the DC bin holds the period's last quarter at zero, and the window is 64 UI. The cut then adds up to 2.0 % (16 dB) and 2.7 % (19 dB) at typical, against a 5 % limit.
