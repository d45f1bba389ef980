* The cells of bench modes
