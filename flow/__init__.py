"""Controller through the stock OpenROAD flow"""
