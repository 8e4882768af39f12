* Two equal resistors, one from each node to ground, so their noise is independent
ra a 0 1k
rb b 0 1k
