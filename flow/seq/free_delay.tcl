# Global connection skips a cell that is kept, so the delay cell is freed for the grid.
unset_dont_touch [get_cells clock_delay]
