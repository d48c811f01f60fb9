* The cells of bench bbmcell
* velsel_bbm
