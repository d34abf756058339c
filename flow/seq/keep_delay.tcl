# The delay cell is a buffer to the resizer, which would remove or shrink it.
set_dont_touch [get_cells clock_delay]
