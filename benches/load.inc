rload out mid 1meg
cload out mid 10p
