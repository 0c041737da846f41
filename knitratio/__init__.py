"""knitratio: ramp-time extraction, kit access and design tables for the ratiometric capacitance-to-time converter."""
