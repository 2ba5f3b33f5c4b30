charge sampler main function: 1.010 ghz tone at -30 dbm, code 32, dividers starting in slot 4
.param code=32
.param tone_dbm=-30
.param record_stop=250n

.include fixture.inc
.include code.inc
.include supply.inc
.include phase_start_slot4.inc
.include tone.inc
.include if_record.inc
.end
