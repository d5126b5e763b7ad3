xdut 0 loopcell
