# Load reference under a pMOS common gate

The first attempt at a VSD-matched load reference placed a pMOS common-gate device between the drain of the two load units (nld) and their gate line vlref, with its gate on a PTAT drop of about 0.65 V. The dac_step bench at typical read nld at 2.22 V, 0.69 V above VCM, so the reference still ran at the diode VSD. The common-gate drain is vlref itself, which sits one VSG below VDDA, and a pMOS cannot conduct from nld into vlref unless nld is above it.

The common gate is now an nMOS (xmlcg) fed from vlref by a quarter-unit pMOS diode, and the load units feed its source. Its gate is a replica stack of VBE, a PTAT drop and one nMOS VGS, so nld sits 30 to 100 mV above VCM over the corners. The quarter-unit diode keeps the old VSD error, but it carries only a ninth of the reference current.
