* The cells of bench leak
* velsel_array, extracted by Magic
