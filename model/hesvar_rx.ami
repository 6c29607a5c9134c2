(hesvar_rx
    (Description "Hesvar 14 Gb/s NRZ receiver: CTLE, VGA, half-rate two-tap DFE and its adaptation logic. Init returns the impulse through the CTLE and VGA; the DFE acts in GetWave.")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Format Value "7.0") (Description "IBIS-AMI version"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Format Value True) (Description "Init returns the equalised impulse"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Format Value True) (Description "GetWave runs the receiver bit by bit"))
    )
    (Model_Specific
        (corner (Usage In) (Type String) (Format List "tt" "ss" "ff") (Default "tt")
            (Description "Characterisation corner, read from hesvar_<corner>.char beside the shared object"))
        (char_file (Usage In) (Type String) (Format Value "")
            (Description "Characterisation file to read instead of the shipped one; its corner must match"))
        (adapt (Usage In) (Type Boolean) (Format List True False) (Default True)
            (Description "True: the adaptation logic trains the codes; False: the fixed codes below"))
        (ctle_code (Usage In) (Type Integer) (Format Range 5 0 7) (Description "CTLE boost code when adapt is False"))
        (gain_code (Usage In) (Type Integer) (Format Range 48 0 63) (Description "VGA gain code when adapt is False"))
        (h1_code (Usage In) (Type Integer) (Format Range 12 -31 31) (Description "First DFE tap, 2 mV a code, positive subtracts"))
        (h2_code (Usage In) (Type Integer) (Format Range 0 -31 31) (Description "Second DFE tap"))
        (ref_data_even (Usage In) (Type Integer) (Format Range 0 -128 127) (Description "Even data slicer threshold code"))
        (ref_data_odd (Usage In) (Type Integer) (Format Range 0 -128 127) (Description "Odd data slicer threshold code"))
        (ref_error_even (Usage In) (Type Integer) (Format Range 40 -128 127) (Description "Even error slicer threshold code"))
        (ref_error_odd (Usage In) (Type Integer) (Format Range 40 -128 127) (Description "Odd error slicer threshold code"))
        (auto_phase (Usage In) (Type Boolean) (Format List True False) (Default True)
            (Description "True: the model picks the clock phase of the widest eye"))
        (clock_phase_ps (Usage In) (Type Float) (Format Range 66 0 142.857142857)
            (Description "Clock phase when auto_phase is False: ckp rising edge after a bit edge at the driver"))
        (tx_level_mv (Usage In) (Type Float) (Format Range 400 1 2000)
            (Description "Differential level of a one at the driver, which scales the channel impulse in Init"))
        (train_words (Usage In) (Type Integer) (Format Range 250000 1000 1000000)
            (Description "Words of training on the model in Init when adapt is True"))
        (seed (Usage In) (Type Integer) (Format Range 1 1 2147483647) (Description "Seed of the noise in Init's training"))
        (status (Usage Out) (Type String) (Format Value "ok") (Description "ok, or error with the cause in the message"))
        (boost (Usage Out) (Type Integer) (Format Value 0) (Description "CTLE code in use"))
        (gain (Usage Out) (Type Integer) (Format Value 0) (Description "VGA code in use"))
        (h1 (Usage Out) (Type Integer) (Format Value 0) (Description "First tap code in use"))
        (h2 (Usage Out) (Type Integer) (Format Value 0) (Description "Second tap code in use"))
        (lms_words (Usage Out) (Type Integer) (Format Value 0)
            (Description "Words to convergence: the CTLE code final and every other code's 2048-word average within 2 codes of its final one"))
        (eye_height_mv (Usage Out) (Type Float) (Format Value 0) (Description "Noise-free eye at the summer output, worse half"))
        (stat_eye_estimate_mv (Usage Out) (Type Float) (Format Value 0)
            (Description "Statistical eye at 1e-12 with the characterised noise and an assumed 0.3 ps rms clock jitter, an estimate"))
    )
)
