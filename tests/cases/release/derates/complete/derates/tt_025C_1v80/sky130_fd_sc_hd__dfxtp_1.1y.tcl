# case file
