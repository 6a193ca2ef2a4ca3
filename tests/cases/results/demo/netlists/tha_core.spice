* tha_core stand-in: only its name tells the results script that the core was extracted
