"""SKY130 thick-oxide layout primitives and the blocks drawn with them."""
