.param rl=1meg
rload out mid {rl}
cload out mid 10p
