* trim at its middle code, 100000, each bit from a vddio-level source through 1 kohm
vtrim5 tin5 0 {vddio}
rtrim5 tin5 trim5 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
