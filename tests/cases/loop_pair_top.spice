xdut 0 looppair
