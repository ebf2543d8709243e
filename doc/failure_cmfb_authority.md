# CMFB authority against the fed-forward loads

The first integrated filter held its integrating nodes 80 to 145 mV above vcm at 3.0 to 3.6 V (operating point of the noise testbench at typical, code 9). The cell's CMFB can add 0 to I_EE/8 per side over seven fed-forward load units (7/16 I_EE), so it needs the load reference to be accurate within about 12 %. The vload reference of the first tail_dac carries about 12 % more than I_EE/16 in a real load, because its diode sits at a lower VSD than a load with its drain at VCM, and the Early effect adds more at 3.6 V. The CMFB pMOS mirror then sat near cut-off and lost control of the common mode.

We tried six fed-forward units with a 1:2 CMFB mirror (0 to I_EE/4 per side). The common mode then sat 28 to 47 mV above vcm from 3.0 to 3.6 V, but the common-mode loop of two cells on one node lost its phase margin: 27 degrees at fast_hot with the first compensation, 32 to 41 degrees with 12 to 20 um cap_cmim compensation, and 31 degrees with larger sense bypass capacitors (cmfb testbench, schematic). The mirror's extra gate load puts its pole near the crossover.

The cell keeps seven units and the 1:1 mirror, with 52 to 57 degrees of margin, and the fix goes to the reference. The tail unit copy that feeds the load diodes in tail_dac is 11 % narrower, which offsets the diodes' lower VSD. The nodes then sit 33 mV below to 3 mV above vcm from 3.0 to 3.6 V at typical (operating point of the noise testbench). A reference held at the loads' own VSD was tried in the second-cut DAC, which did not start from power-down (see its note).
