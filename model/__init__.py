"""Peak-distortion model of the Becil lane."""
