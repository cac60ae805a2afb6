(mekar_rx

    (Description "MEKAR 2 Gb/s NRZ receive slice: three-tap continuous-time FFE and one-tap DFE at the trained codes")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "IBIS-AMI version of this file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init returns the impulse after the FFE, small-signal, without the DFE"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave applies the FFE through each tap's curve and the one-tap DFE"))
        (Use_Init_Output (Usage Info) (Type Boolean) (Value False)
            (Description "GetWave equalises the channel's own waveform"))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 8)
            (Description "aggressor rows get the same FFE"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 64)
            (Description "bits before the 24 UI FFE response and the DFE have settled, channel delay included"))
    )

    (Model_Specific
        (tap_m1 (Usage In) (Type Integer) (Range -12 -63 63)
            (Description "pre tap weight code as trained, sign and magnitude"))
        (tap_0 (Usage In) (Type Integer) (Range 47 -63 63)
            (Description "main tap weight code as trained"))
        (tap_p1 (Usage In) (Type Integer) (Range -15 -63 63)
            (Description "post tap weight code as trained"))
        (h1 (Usage In) (Type Integer) (Range 10 0 127)
            (Description "DFE tap in threshold DAC steps, register h1"))
        (dlev (Usage In) (Type Integer) (Range 40 0 127)
            (Description "data level in threshold DAC steps, register dlev; it sets the error slicers only"))
        (spacing (Usage In) (Type Integer) (Range 0 0 15)
            (Description "tap spacing code as trained"))
        (rx_data (Usage In) (Type String) (Value "mekar_rx_typical.txt")
            (Description "receiver data of one corner: mekar_rx_typical.txt, mekar_rx_slow.txt or mekar_rx_fast.txt, looked up beside the library when relative"))
        (sample_instant_s (Usage Out) (Type Float) (Value 0)
            (Description "even sampling instant after a bit starts, from the main tap's pulse"))
        (sample_odd_s (Usage Out) (Type Float) (Value 0)
            (Description "odd sampling instant after a bit starts, the even one plus the odd clock path's extra latency"))
        (h1_v (Usage Out) (Type Float) (Value 0)
            (Description "DFE tap in volts at the slicer input"))
    )
)
