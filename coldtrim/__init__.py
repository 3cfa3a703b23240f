"""Reading, conversion and trim arithmetic of the cold-trim temperature sensor."""
