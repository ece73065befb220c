* no junction
