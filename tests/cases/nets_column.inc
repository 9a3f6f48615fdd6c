* last pixel of a column environment, on its own supply and ground nets
xpixel_last vdd_64 gnd_64 col_last sel_last inj fe_last dmp_64 pixel
