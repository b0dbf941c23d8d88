# IO pins long enough for the kit deck's min-area rules (m3.6: met3 area >= 0.24 um^2; the
# default pin is 0.3 um wide and too short). 1.0 um pins: met3 0.30 x 1.0 = 0.30 um^2.
set_pin_length -hor_length 1.0 -ver_length 1.0
