"""rawbit-keeper measurement code and model."""
