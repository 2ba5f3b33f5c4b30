charge sampler main function over 550 ns, for the window 300 ns after the main window
.param code=32
.param tone_dbm=-30
.param record_stop=550n

.include fixture.inc
.include code.inc
.include supply.inc
.include phase_start.inc
.include tone.inc
.include if_record.inc
.end
