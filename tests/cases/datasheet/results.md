old results
