"""sram16x16 model package: measurement code (measure) shared by the benches' post scripts and the model."""
