* tha_bias stand-in
