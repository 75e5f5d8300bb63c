* strobe delay code 40
