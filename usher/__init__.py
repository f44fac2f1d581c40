"""usher: sizes, draws and proves clocked all-N-transistor dynamic cells for IHP SG13G2."""
