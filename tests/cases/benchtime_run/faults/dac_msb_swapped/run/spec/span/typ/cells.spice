* The cells of bench span
