"""Design and measurement code of the sapmon converter."""
