"""OpenROAD flow of the calibration controller"""
