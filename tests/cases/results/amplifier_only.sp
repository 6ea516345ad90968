* Deck for the tests of doc/results.py: the amplifier alone
XEA VIN 0 VREF FB G IB VIN annexrail_ea
.end
