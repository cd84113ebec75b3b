__version__ = "0.1.0"

# bump when a measurement or its parsing changes, so cached results are not reused
MEASUREMENT_VERSION = "1"
