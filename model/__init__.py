# sultdc model
