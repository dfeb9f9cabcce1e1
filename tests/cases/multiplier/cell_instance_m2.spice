* Instance with m=2 of the cell nfet_pair_abba, which no file read here defines (fails when the cell is named own)
xabba abba_d1 abba_d2 cm cm abba_s 0 nfet_pair_abba m=2
