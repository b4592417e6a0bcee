"""Controller verification: reset test and closed-loop bench against the loop model"""
