a title and nothing else
