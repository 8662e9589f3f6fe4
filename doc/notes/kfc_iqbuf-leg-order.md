# kfc_iqbuf: trim not monotonic with the switch at the far end of each leg

In the first working version each trim leg ran from the skew node through its resistor to the switch, with the switch next to the main device. A 64-code sweep at tt and 4.5 GHz (32 buffer copies in one deck, each with its own phase drivers) gave steps of -0.37% to +0.80% of duty, so the trim was not monotonic. The worst steps were at the carries into bits 3, 4 and 5.

The node between resistor and switch carries the switch's drain capacitance and its own 0.15 fF wire load. While a leg was off, that capacitance still hung on the skew node through the leg resistor, with a time constant that differed from bit to bit, so the load on the skew node changed with the code. The switches were moved to the skew node side, and the resistors were rescaled to 480 kOhm per unit leg and 8 kOhm for the base, without the added capacitor, to keep the range. The off legs then sit behind their resistors on the main device's drain, and exactly one leg of each bit loads the skew node whatever the code. The same sweep then gave steps of 0.21% to 0.88%, all positive.
