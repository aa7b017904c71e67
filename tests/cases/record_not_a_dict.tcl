# Draft record cut short inside a brace, which the reader must refuse
kit ihp-sg13g2
N {5
