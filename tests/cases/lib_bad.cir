* lib_bad: a deck with a deliberate error (an instance of a subcircuit that does not exist)
V1 a 0 1
R1 a b 1k
X1 b 0 nosuchsub
.end
