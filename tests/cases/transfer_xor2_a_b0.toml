# a positive arc: with B low the output follows A, so the gain reaches +1, never -1
cell = "XOR2xp5_ASAP7_75t_R"
pin = "A"
side = "B=0"
sense = "positive_unate"
