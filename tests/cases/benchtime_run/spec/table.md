| row |
