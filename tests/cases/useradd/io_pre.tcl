# IO pins long enough for the kit deck's met3 min area (m3.6, 0.24 um^2): the platform's default pin
# (0.3 um wide, too short) fails it at the die edge wherever the placer puts a met3 pin. Not about our
# cells: any design checked with the kit deck needs it (tests/cases/ixblk does the same).
set_pin_length -hor_length 1.0 -ver_length 1.0
