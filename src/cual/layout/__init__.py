"""Layout: the tiles of the block, the Magic Tcl libraries they source, and the project's rule deck."""
