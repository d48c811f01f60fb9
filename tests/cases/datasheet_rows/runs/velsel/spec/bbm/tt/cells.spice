* The cells of bench bbm
* velsel_array, extracted by Magic
