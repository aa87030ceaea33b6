pd: whole converter held in power-down with the clock running
.include harness.inc

vsrcp srcp 0 0.9
vsrcn srcn 0 0.9
vpd pd_board 0 {dvdd}

.save v(clk_logic) v(sleep) i(vavdd)
* steps up to 5 ns: the default limit of one tstep held nearly half of all time points at 1 ns
.tran 1n 1.5u 0 5n

* avdd only; the logic's supply is apart
.meas tran iavdd avg i(vavdd) from=0.5u to=1.5u
.meas tran avdd_ua param='-iavdd*1e6'
.meas tran sleep_v min v(sleep) from=0.5u to=1.5u
.end
