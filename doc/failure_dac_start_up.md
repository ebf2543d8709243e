# Second-cut tail DAC does not start from power-down

The second tail_dac (current-mirror OTA drivers with adaptive tails, a 1 pF decoupled pMOS reference and a common-gate load reference) settled a full-scale step on vtail in 24 to 41 ns in its own testbench, which starts with the DAC already enabled. In the whole circuit the DAC is enabled from power-down at the start of every wake-up, and there its lines stayed off: vtail sat at 0.1 V and vload at VDDA for about 1.3 us after filter_en rose (calibration testbench at typical, with its decoupling capacitors cut to a tenth as a trial). Every trial then saw a dead replica, the comparator never tripped and the code ran to 31 (fc 25.4 MHz at typical, 30.1 MHz at fast_hot).

The adaptive-tail drivers have a zero-current state that nothing pulls them out of, and the reference nodes charge from 2 to 5 uA. We went back to the first-cut DAC, whose drivers start within the bias wait but settle a full-scale step in about 100 ns. The settling row of the design review (R8) stays open, and the next DAC needs a start-up path and a testbench that enables it from power-down.
