* The cells of bench ron
* velsel_array, extracted by Magic
