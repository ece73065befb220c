# no targets
